"""GDS layer and datatype numbers of the kit's layer map, by the kit's layer names."""

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "SalBlock": (28, 0),
    "HeatRes": (52, 0),
    "PolyRes": (128, 0),
    "EXTBlock": (111, 0),
    "Recog.diode": (99, 31),
    "pSD": (14, 0),
    "prBoundary": (189, 4),
}
