"""Command line: python3 -m bulwarc rules check | build | views."""

import argparse
import shutil
import sys

from . import ROOT, BuildError, kitcheck, layout, rules, spec, views

BUILD = ROOT / "build"
COMMITTED = {"lef": ROOT / "lef", "cdl": ROOT / "cdl", "doc": ROOT / "doc", "lib": ROOT / "lib",
             "verilog": ROOT / "verilog"}


def chosen(names):
    known = spec.load_all(rules=rules.load())
    if not names:
        return list(known.values())
    missing = [name for name in names if name not in known]
    if missing:
        raise BuildError(f"no spec under cells/ for {', '.join(missing)}")
    return [known[name] for name in names]


def rules_check(args):
    for line in kitcheck.check():
        print(line)
    print("rule table agrees with the kit")


def build(args):
    table = rules.load()
    for one in chosen(args.cells):
        path = layout.write(layout.build(one, table), BUILD / "gds" / f"{one.name}.gds")
        print(f"wrote {path.relative_to(ROOT)}")


def write_views(args):
    table = rules.load()
    written = [views.write(BUILD / "lef" / "bulwarc_tech.lef", views.site(table)),
               views.write(BUILD / "doc" / "template.md", views.template_page(table))]
    for one in chosen(args.cells):
        written.append(views.write(BUILD / "cdl" / f"{one.name}.cdl", views.cdl(one, f"cells/{one.name}.yaml")))
        written.append(views.write(BUILD / "lef" / f"{one.name}.lef", views.lef(one, table, BUILD / "gds" / f"{one.name}.gds")))
    for path in written:
        print(f"wrote {path.relative_to(ROOT)}")


def commit_views(args):
    """Copy the views just built over the committed ones."""
    for kind, target in COMMITTED.items():
        target.mkdir(exist_ok=True)
        for path in sorted(path for path in (BUILD / kind).glob("*") if path.is_file()):
            shutil.copy(path, target / path.name)
            print(f"copied {path.relative_to(ROOT)} to {(target / path.name).relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bulwarc")
    commands = parser.add_subparsers(dest="command", required=True)

    table = commands.add_parser("rules", help="the rule table")
    table.add_argument("action", choices=["check"])
    table.set_defaults(run=rules_check)

    for name, run, text in (("build", build, "write build/gds/CELL.gds"),
                            ("views", write_views, "write CDL, LEF and the template page under build/"),
                            ("commit-views", commit_views, "copy the built views over the committed ones")):
        command = commands.add_parser(name, help=text)
        command.add_argument("cells", nargs="*")
        command.set_defaults(run=run)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except BuildError as error:
        print(f"bulwarc: {error}", file=sys.stderr)
        return 1
    return 0
