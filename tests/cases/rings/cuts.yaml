# Cuts through the ptap ring of the built bw_tap, from the random fault draws of seeds 20261220
# (40 faults) and 20261221 (200 faults). The ring check passed all three while it followed breaks
# out from gates only, and bw_tap has no gate.
#
# A cut removes its layer inside box: [left, bottom, right, top] in um, in the coordinates of
# build/gds/bw_tap.gds. alone and row are the findings that the ring check must give for the cell
# alone and in its row pair (rings.check_cell), in any order. The row is the cell as drawn twice,
# then mirrored, then as drawn (4 x 0.96 um), with a second row above mirrored about y = 7.56 um.

- name: right_wall
  cell: bw_tap
  layer: Activ
  box: [0.81, 1.57, 1.11, 1.865]
  # in the row the cut walls of the second and third cells meet and join their holes, which is no
  # break; the last cell's cut opens at the row's right end, once in each row
  alone: ["ptap ring break at (1.11, 1.7175)"]
  row: ["ptap ring break at (3.99, 1.7175)", "ptap ring break at (3.99, 13.4025)"]

- name: bottom_wall_wide
  cell: bw_tap
  layer: Activ
  box: [0.195, -0.15, 0.71, 0.15]
  # one break under each of the four cells, in both rows
  alone: ["ptap ring break at (0.4525, -0.15)"]
  row: ["ptap ring break at (0.4525, -0.15)", "ptap ring break at (1.4125, -0.15)",
        "ptap ring break at (2.4275, -0.15)", "ptap ring break at (3.3325, -0.15)",
        "ptap ring break at (0.4525, 15.27)", "ptap ring break at (1.4125, 15.27)",
        "ptap ring break at (2.4275, 15.27)", "ptap ring break at (3.3325, 15.27)"]

- name: bottom_wall_narrow
  cell: bw_tap
  layer: Activ
  box: [0.31, -0.15, 0.415, 0.15]
  alone: ["ptap ring break at (0.3625, -0.15)"]
  row: ["ptap ring break at (0.3625, -0.15)", "ptap ring break at (1.3225, -0.15)",
        "ptap ring break at (2.5175, -0.15)", "ptap ring break at (3.2425, -0.15)",
        "ptap ring break at (0.3625, 15.27)", "ptap ring break at (1.3225, 15.27)",
        "ptap ring break at (2.5175, 15.27)", "ptap ring break at (3.2425, 15.27)"]

- name: bottom_wall_one_grid_step
  cell: bw_tap
  layer: Activ
  box: [0.5, -0.15, 0.505, 0.15]
  alone: ["ptap ring break at (0.5025, -0.15)"]
  row: ["ptap ring break at (0.5025, -0.15)", "ptap ring break at (1.4625, -0.15)",
        "ptap ring break at (2.3775, -0.15)", "ptap ring break at (3.3825, -0.15)",
        "ptap ring break at (0.5025, 15.27)", "ptap ring break at (1.4625, 15.27)",
        "ptap ring break at (2.3775, 15.27)", "ptap ring break at (3.3825, 15.27)"]

- name: ntap_top_wall
  cell: bw_tap
  layer: Activ
  box: [0.31, 7.41, 0.415, 7.71]
  # in the row this wall lies on the wall of the flipped cell above, which is cut in the same
  # place, so the cut joins two holes and opens nowhere
  alone: ["ntap ring break at (0.3625, 7.71)"]
  row: []
