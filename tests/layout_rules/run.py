"""usage: python3 tests/layout_rules/run.py GDS | --report REPORT

Runs the kit's second KLayout deck, sky130A.lydrc, with its front-end rules on, and fails on an item of a
gated rule. The sign-off deck asks npc to enclose a poly contact by 0.045 um inside areaid:core only, while
licon.15 asks 0.1 um everywhere. The deck's other findings are printed and not gated. --report judges a
report that the deck wrote before.
"""
import html
import os
import re
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree

GATED = ["licon.15"]


def fail(message):
    print(f"layout rules: {message}", file=sys.stderr)
    sys.exit(1)


def deck_script(path):
    text = open(path, encoding="utf-8").read()
    found = re.search(r"<text>(.*)</text>", text, re.S)
    if not found:
        fail(f"no script in {path}")
    script = html.unescape(found.group(1))
    for old, new in (("FEOL    = false", "FEOL    = true"), ("threads(4)", "threads(1)")):
        if script.count(old) != 1:
            fail(f"'{old}' is not in {path} once")
        script = script.replace(old, new)
    for rule in GATED:
        if f'.output("{rule}"' not in script:
            fail(f"{path} has no rule {rule}")
    return script


def run_deck(gds):
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    work = os.path.join(root, "build", "layout_rules")
    deck = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "drc", "sky130A.lydrc")
    if not os.path.isfile(gds):
        fail(f"no GDS at {gds}")
    if not os.path.isfile(deck):
        fail(f"no deck at {deck}")
    os.makedirs(work, exist_ok=True)
    report = os.path.join(work, "report.lyrdb")
    log = os.path.join(work, "klayout.log")
    if os.path.exists(report):
        os.remove(report)

    # the changed deck lives outside the repository for the run only
    with tempfile.TemporaryDirectory() as folder:
        script = os.path.join(folder, "front_end.drc")
        with open(script, "w", encoding="utf-8") as out:
            out.write(deck_script(deck))
        with open(log, "w", encoding="utf-8") as out:
            try:
                run = subprocess.run(["klayout", "-b", "-rd", f"input={gds}", "-rd", f"report={report}", "-r", script],
                                     stdout=out, stderr=subprocess.STDOUT, timeout=600)
            except (OSError, subprocess.TimeoutExpired) as error:
                fail(f"klayout did not finish: {error}")
    if run.returncode != 0:
        fail(f"klayout ended with {run.returncode}, see {log}")
    if not os.path.isfile(report):
        fail(f"klayout wrote no report, see {log}")
    return report


def judge(report):
    """Prints each gated rule's items and the other rules' counts; True when a gated rule has an item."""
    try:
        database = ElementTree.parse(report).getroot()
        categories = {node.find("name").text: node.find("description").text or "" for node in database.find("categories")}
        counts, first = {}, {}
        for item in database.find("items"):
            name = item.find("category").text.strip("'")
            if name not in categories:
                fail(f"an item of {report} names no category of it: {name}")
            counts[name] = counts.get(name, 0) + 1
            first.setdefault(name, (item.find("cell").text, item.find("values")[0].text))
    except (OSError, ElementTree.ParseError, AttributeError, TypeError, IndexError) as error:
        fail(f"unreadable report {report}: {error}")

    missed = False
    for rule in GATED:
        if rule not in categories:
            fail(f"the report has no category {rule}")
        if counts.get(rule, 0):
            missed = True
            cell, where = first[rule]
            print(f"layout rules: {rule} fails: {counts[rule]} of '{categories[rule]}', first in {cell}: {where}")
        else:
            print(f"layout rules: {rule} holds")
    others = sorted((name, count) for name, count in counts.items() if name not in GATED)
    if others:
        print("layout rules: not gated: " + ", ".join(f"{name} {count}" for name, count in others))
    return missed


def main():
    if len(sys.argv) == 2 and not sys.argv[1].startswith("-"):
        report = run_deck(sys.argv[1])
    elif len(sys.argv) == 3 and sys.argv[1] == "--report":
        report = sys.argv[2]
    else:
        fail("usage: run.py GDS | run.py --report REPORT")
    sys.exit(1 if judge(report) else 0)


if __name__ == "__main__":
    main()
