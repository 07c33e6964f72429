# Run inside `openroad -python` by tests/test_strip.py: a clean block and its faulty variants, as odb files in the
# current folder

import json
import os
import shutil
import sys

import odb

job = json.loads(open(os.environ["BULWARC_STRIP_VARIANTS"]).read())


def stop(message):
    sys.exit(f"variants: {message}")


# The flow marks every strip instance dont_touch, and odb refuses to edit such an instance, so the mark
# is lifted on each instance that a variant touches.
def instance(block, name):
    found = block.findInst(name)
    if found is None:
        stop(f"no instance {name}")
    found.setDoNotTouch(False)
    return found


def terminal(block, name, pin):
    found = instance(block, name).findITerm(pin)
    if found is None:
        stop(f"no pin {name}/{pin}")
    return found


def supply_net(block, name, kind):
    """A supply net with its port, as the power grid leaves one on the block's edge."""
    net = block.findNet(name)
    if net is None:
        net = odb.dbNet.create(block, name)
        net.setSigType(kind)
        net.setSpecial()
        port = odb.dbBTerm.create(net, name)
        port.setSigType(kind)
        port.setIoType("INOUT")
    return net


def connect(iterm, net):
    if iterm.getNet() is not None:
        iterm.disconnect()
    if net is not None:
        iterm.connect(net)


# clean block: a copy of the routed one, or the small netlist linked on our LEFs with taps and fill
if job["source"]:
    shutil.copyfile(job["source"], "clean.odb")
else:
    from openroad import Design, Tech

    tech = Tech()
    design = Design(tech)
    for lef in job["lefs"]:
        design.evalTclString(f"read_lef {{{lef}}}")
    design.evalTclString(f"read_verilog {{{job['netlist']}}}")
    design.evalTclString(f"link_design {job['top']}")
    block = design.getBlock()
    database = block.getDataBase()
    for name, master, x, y in job["added"]:
        added = odb.dbInst.create(block, database.findMaster(master), name)
        if added is None:
            stop(f"cannot add {name} ({master})")
        added.setLocation(x, y)
        added.setPlacementStatus("PLACED")
    for name, (x0, y0, x1, y1) in job["domains"].items():
        region = odb.dbRegion.create(block, name)
        odb.dbBox.create(region, x0, y0, x1, y1)
        odb.dbGroup.create(region, name).setType("VOLTAGE_DOMAIN")
    for name, pins in job["supplies"].items():
        for pin, net in pins.items():
            iterm = terminal(block, name, pin)
            connect(iterm, supply_net(block, net, iterm.getMTerm().getSigType()))
    odb.write_db(database, "clean.odb")


# variants, each from a fresh read of the clean block

def remove(block, name):
    odb.dbInst.destroy(instance(block, name))


def swap_master(block, name, master_name):
    old = instance(block, name)
    master = block.getDataBase().findMaster(master_name)
    if master is None:
        stop(f"no master {master_name}")
    wiring = {iterm.getMTerm().getName(): (iterm.getMTerm().getIoType(), iterm.getNet()) for iterm in old.getITerms()}
    odb.dbInst.destroy(old)
    new = odb.dbInst.create(block, master, name)

    # same pin names first, then the remaining pins by direction
    left = dict(wiring)
    for iterm in new.getITerms():
        pin = iterm.getMTerm().getName()
        if pin in left:
            connect(iterm, left.pop(pin)[1])
    for iterm in new.getITerms():
        if iterm.getNet() is None:
            kind = iterm.getMTerm().getIoType()
            match = next((pin for pin, (io, _) in left.items() if io == kind), None)
            if match is not None:
                connect(iterm, left.pop(match)[1])


def swap_nets(block, first, first_pin, second, second_pin):
    one, other = terminal(block, first, first_pin), terminal(block, second, second_pin)
    one_net, other_net = one.getNet(), other.getNet()
    connect(one, other_net)
    connect(other, one_net)


def add_buffer(block, name, master_name, in_pin, out_pin, load, load_pin, new_net):
    master = block.getDataBase().findMaster(master_name)
    load_terminal = terminal(block, load, load_pin)
    net = load_terminal.getNet()
    if master is None or net is None:
        stop(f"cannot put {name} ({master_name}) before {load}/{load_pin}")
    buffer = odb.dbInst.create(block, master, name)
    split = odb.dbNet.create(block, new_net)
    connect(buffer.findITerm(in_pin), net)
    connect(load_terminal, split)
    connect(buffer.findITerm(out_pin), split)
    for iterm in instance(block, load).getITerms():
        if iterm.getMTerm().getSigType() in ("POWER", "GROUND"):
            connect(buffer.findITerm(iterm.getMTerm().getName()), iterm.getNet())


def move_supply(block, name, pin, net_name):
    net = block.findNet(net_name)
    if net is None:
        stop(f"no net {net_name}")
    connect(terminal(block, name, pin), net)


def move(block, name, x, y):
    instance(block, name).setLocation(x, y)


OPERATIONS = {"remove": remove, "master": swap_master, "swap": swap_nets, "buffer": add_buffer,
              "supply": move_supply, "move": move}

for variant, steps in job["variants"].items():
    database = odb.dbDatabase.create()
    odb.read_db(database, "clean.odb")
    block = database.getChip().getBlock()
    for operation, *arguments in steps:
        OPERATIONS[operation](block, *arguments)
    odb.write_db(database, f"{variant}.odb")
