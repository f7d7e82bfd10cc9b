#!/usr/bin/env python3
"""Antenna check of a drawn block in Magic"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGIC_RC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
TECH = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
FINISHED = "ANTENNA SCRIPT FINISHED"
# Without debug the check prints no violation and only marks it as feedback, so a check that
# leaves feedback must print a violation.
MARK = "ANTENNA CELL"
COUNT = "ANTENNA FEEDBACK"
TIMEOUT_S = 1800

VIOLATION = re.compile(r"^Antenna violation detected at plane (\S+)( contact)?\s*$")
RATIO = re.compile(r"^Effective antenna ratio (\S+) > limit (\S+)\s*$")
RECT = re.compile(r"^(Gate|Antenna) rect \(-?\d+ -?\d+\) to \(-?\d+ -?\d+\)\s*$")
CELL = re.compile(r"^Cell: (\S+)\s*$")


class AntennaError(RuntimeError):
    """The check could not run or its output could not be read; the tool exits with 2."""


def say(text):
    print(f"[antenna] {text}", flush=True)


def script(gds, cell):
    """Tcl that reads the GDS and runs the antenna rules with one cell as the top."""
    return f"""crashbackups stop
drc off
if {{[catch {{
  if {{[tech name] ne "sky130A"}} {{ error "the kit's technology file was not loaded" }}
  gds read {gds}
  if {{[cellname list exists {cell}] eq 0}} {{ error "the cell {cell} was not read" }}
  load {cell}
  select top cell
  expand
  extract do local
  extract no all
  extract all
  feedback clear
  antennacheck debug
  antennacheck
  puts "{COUNT} [feedback count]"
}} problem]}} {{
  puts "Error: $problem"
}} else {{
  puts "{FINISHED}"
}}
quit -noprompt
"""


def parse(text, top="rx_frontend"):
    """Violations of a Magic antenna run as (cell, plane, ratio, limit), or AntennaError if it did not end.

    The block must have been checked once, as the top. Magic prints the check's
    markers on stdout and its violations on stderr, so the violations are read from the whole
    section of each cell, and any line about an antenna that does not parse fails the check.
    """
    lines = [line.strip() for line in text.splitlines()]
    errors = [line for line in lines if line.startswith("Error")]
    if errors:
        raise AntennaError(f"Magic stopped: {errors[0]}")
    marks = [index for index, line in enumerate(lines) if line.startswith(MARK + " ")]
    cells = [lines[index].split()[-1] for index in marks]
    if cells != [top]:
        raise AntennaError(f"the cells checked, {cells}, are not {top} alone")

    # Read each cell's section line by line
    violations = []
    for number, start in enumerate(marks):
        cell = cells[number]
        end = marks[number + 1] if number + 1 < len(marks) else len(lines)
        section = lines[start + 1:end]
        for marker in (FINISHED, "Running antenna checks.", "antennacheck finished."):
            if section.count(marker) != 1:
                raise AntennaError(f"{cell}: {section.count(marker)} lines {marker!r}, expected one")
        if section.index("antennacheck finished.") < section.index("Running antenna checks."):
            raise AntennaError(f"the antenna check of {cell} ends before it starts")
        counts = [line for line in section if line.startswith(COUNT + " ")]
        if len(counts) != 1 or not counts[0].split()[-1].isdigit():
            raise AntennaError(f"no feedback count after the check of {cell}")
        plane, found, instance = None, 0, cell
        for line in section:
            if found_line := CELL.match(line):
                instance = found_line[1]
            elif found_line := VIOLATION.match(line):
                if plane is not None:
                    raise AntennaError(f"a violation on {plane} gives no ratio")
                plane = found_line[1] + (" contact" if found_line[2] else "")
            elif found_line := RATIO.match(line):
                if plane is None:
                    raise AntennaError(f"a ratio without its violation: {line!r}")
                try:
                    ratio, limit = float(found_line[1]), float(found_line[2])
                except ValueError:
                    raise AntennaError(f"garbled ratio line {line!r}") from None
                violations.append((instance, plane, ratio, limit))
                found += 1
                plane = None
            elif RECT.match(line):
                continue
            elif line.startswith(("Antenna ", "Effective ", "Gate ")):
                raise AntennaError(f"unparsed line in the antenna check of {cell}: {line!r}")
        if plane is not None:
            raise AntennaError(f"a violation on {plane} gives no ratio")

        # Match the feedback that the check left
        areas = int(counts[0].split()[-1])
        if (areas == 0) != (found == 0):
            raise AntennaError(f"{cell}: {areas} feedback areas against {found} violations printed")
    return violations


def transistors(folder):
    """Transistors that Magic extracted into the folder, which the checks must have seen."""
    count = 0
    for path in folder.glob("*.ext"):
        for line in path.read_text(errors="replace").splitlines():
            words = line.split()
            if words[:2] == ["device", "msubckt"] and len(words) > 2 and "fet" in words[2]:
                count += 1
    if count == 0:
        raise AntennaError("Magic extracted no transistors, so no gate was checked")
    return count


def run(gds, top, folder):
    """Magic's antenna check of the block, with its parts as they are placed, in its own folder."""
    if shutil.which("magic") is None:
        raise AntennaError("magic is not installed")
    for path in (MAGIC_RC, TECH, gds):
        if not path.is_file():
            raise AntennaError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.ext"):
        old.unlink()
    (folder / "antenna.tcl").write_text(script(gds.resolve(), top))
    say(f"running Magic on {top} of {gds}")
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), "antenna.tcl"],
                              cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise AntennaError(f"Magic ran past {TIMEOUT_S} s") from None
    text = f"{MARK} {top}\n{done.stdout}"
    (folder / "antenna.log").write_text(text)
    if done.returncode != 0:
        raise AntennaError(f"Magic exited with {done.returncode}")
    say(f"{transistors(folder)} transistors extracted")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build" / "layout" / "rx_frontend.gds"))
    parser.add_argument("--top", default="rx_frontend")
    parser.add_argument("--work", default=str(ROOT / "build" / "antenna"))
    parser.add_argument("--log", help="parse this Magic output instead of running Magic")
    arguments = parser.parse_args()
    try:
        if arguments.log:
            text = pathlib.Path(arguments.log).read_text()
        else:
            text = run(pathlib.Path(arguments.gds), arguments.top, pathlib.Path(arguments.work))
        violations = parse(text, arguments.top)
    except (AntennaError, OSError) as error:
        say(f"failed: {error}")
        return 2

    # Report every violation
    for cell, plane, ratio, limit in violations:
        say(f"violation on {plane} in {cell}: ratio {ratio:g} against {limit:g}")
    say(f"{len(violations)} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
