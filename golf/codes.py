"""The table of trimmed codes: the static pins that a product's test would set at each point.

python3 -m golf.codes RUN... writes the table from the trim bench's run folders (make trim-table).
"""

import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from golf.testbench import FBITS, FINE_BITS, FINE_STEPS, LEVEL_TOPS, QBITS, ROOT, BenchError, figure, note

TABLE = ROOT / "benches/trimmed_codes.toml"

# the trim bench's line for the table, in its log
LINE = re.compile(r"^table line: (\{.*\})\s*$", re.MULTILINE)

# level ends that differ by more than this fail the trim bench's row
ENDS_TOLERANCE_PCT = 0.5


@dataclass(frozen=True)
class Line:
    """One point of the table: codes, or the reason the nominal part can't be trimmed, and the f0 (Hz)
    of each coarse level's fine code 0 and its top (LEVEL_TOPS) at the line's qcode (None where not
    measured)."""
    corner: str
    vdd: float
    fcode: int = None
    qcode: int = None
    untrimmable: str = ""
    ends: tuple = ()

    @property
    def trimmable(self):
        return not self.untrimmable

    @property
    def level(self):
        return self.fcode >> FINE_BITS

    @property
    def fine(self):
        return self.fcode & (2 ** FINE_BITS - 1)

    def law(self, level):
        """Exponent p of f0 = bottom (1 + fine/FINE_STEPS)^p on a level, from its ends at fine 0 and
        the level's top."""
        bottom, top = self.ends[level]
        return math.log(top / bottom) / math.log(1 + LEVEL_TOPS[level] / FINE_STEPS)

    def f0(self, fcode):
        """f0 at fcode and the line's qcode, from the level's ends and the fine law; a fine code above
        the level's top is no legal code."""
        level, fine = fcode >> FINE_BITS, fcode & (2 ** FINE_BITS - 1)
        if self.ends[level] is None:
            raise BenchError(f"level {level} has no ends at {self.corner}, {self.vdd:g} V")
        if fine > LEVEL_TOPS[level]:
            raise BenchError(f"fcode {fcode} is fine {fine} on level {level}, above its top {LEVEL_TOPS[level]}")
        return self.ends[level][0] * (1 + fine / FINE_STEPS) ** self.law(level)

    def to_dict(self):
        data = {"corner": self.corner, "vdd": self.vdd}
        if self.trimmable:
            data.update(fcode=self.fcode, qcode=self.qcode)
        else:
            data["untrimmable"] = self.untrimmable
        data["ends"] = [list(end) if end else None for end in self.ends]
        return data

    @classmethod
    def from_dict(cls, data, where="table line"):
        try:
            corner = str(data["corner"])
            vdd = float(data["vdd"])
            ends = tuple(_ends(end, where) for end in data["ends"])
            if "untrimmable" in data:
                if "fcode" in data or "qcode" in data:
                    raise BenchError(f"{where}: codes given beside untrimmable")
                reason = str(data["untrimmable"]).strip()
                if not reason:
                    raise BenchError(f"{where}: untrimmable without a reason")
                return cls(corner, vdd, untrimmable=reason, ends=ends)
            fcode, qcode = data["fcode"], data["qcode"]
        except KeyError as error:
            raise BenchError(f"{where} lacks {error}") from None
        except (TypeError, ValueError) as error:
            raise BenchError(f"{where} is garbled: {error}") from None
        if not all(isinstance(code, int) and code >= 0 for code in (fcode, qcode)):
            raise BenchError(f"{where}: codes {fcode!r}, {qcode!r} are not whole numbers")
        return cls(corner, vdd, fcode, qcode, ends=ends)


def _ends(end, where):
    if end is None or end == "none":
        return None
    bottom, top = (float(value) for value in end)
    if not (math.isfinite(bottom) and math.isfinite(top) and 0 < bottom < top):
        raise BenchError(f"{where}: level ends {end} do not rise from a positive bottom")
    return bottom, top


def _same(vdd, other):
    return abs(vdd - other) < 1e-6


def read(path=TABLE):
    """Every line of the table."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no table of trimmed codes at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"table of trimmed codes {path} is garbled: {error}") from None
    lines = [Line.from_dict(entry, f"{path.name}, point {index + 1}")
             for index, entry in enumerate(data.get("point", []))]
    if not lines:
        raise BenchError(f"table of trimmed codes {path} holds no point")
    return lines


def line_for(corner, path=TABLE):
    """The table's line for a corner of signoff at its supply; a missing line fails."""
    found = [line for line in read(path) if line.corner == corner.name and _same(line.vdd, corner.vdd)]
    if len(found) != 1:
        raise BenchError(f"the table of trimmed codes {Path(path).name} holds {len(found)} lines for "
                         f"{corner.name} at {corner.vdd:g} V (make trim-table)")
    return found[0]


def codes_for(corner, path=TABLE):
    """fcode and qcode of the table's line, printed; an untrimmable line fails."""
    line = line_for(corner, path)
    if not line.trimmable:
        raise BenchError(f"the nominal part is untrimmable at {corner.name}, {corner.vdd:g} V: "
                         f"{line.untrimmable}")
    print_codes(line)
    return line.fcode, line.qcode


def print_codes(line):
    note(f"codes from the table of trimmed codes at {line.corner}, {line.vdd:g} V")
    figure("fcode", line.fcode)
    figure("qcode", line.qcode)


@dataclass(frozen=True)
class Distance:
    levels: int
    fine: int
    qcode: int
    ends_pct: float


def distance(search, table):
    """How far a search's line lies from the table's: levels, fine steps and qcode steps apart, and
    the largest difference of a level end in percent.

    Both untrimmable is no distance in codes; one untrimmable is the whole range of each code. A
    level measured in one and not in the other is 100%.
    """
    if search.trimmable and table.trimmable:
        levels = abs(search.level - table.level)
        fine = abs(search.fine - table.fine)
        qcode = abs(search.qcode - table.qcode)
    elif search.trimmable or table.trimmable:
        levels, fine, qcode = 2 ** (FBITS - FINE_BITS), 2 ** FINE_BITS, 2 ** QBITS
    else:
        levels = fine = qcode = 0

    if len(search.ends) != len(table.ends):
        raise BenchError(f"{len(search.ends)} levels searched against {len(table.ends)} in the table")
    errors = []
    for found, listed in zip(search.ends, table.ends):
        if found is None and listed is None:
            continue
        if found is None or listed is None:
            errors.append(100.0)
            continue
        errors += [abs(value / reference - 1) * 100 for value, reference in zip(found, listed)]
    return Distance(levels, fine, qcode, max(errors, default=0.0))


def print_line(line):
    """The line that make trim-table collects from the trim bench's log."""
    note("table line: " + json.dumps(line.to_dict()).replace("=", ":"))


def from_log(text, where):
    found = LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"{where}: {len(found)} table lines, not one")
    try:
        return Line.from_dict(json.loads(found[0]), where)
    except json.JSONDecodeError as error:
        raise BenchError(f"{where}: table line is garbled: {error}") from None


HEADER = """\
# Trimmed codes at each point that a CI row judges, the nominal part's static pins.
# Generated by `make trim-table` (golf/codes.py) from the trim bench's own search at each point;
# do not edit. ends holds the f0 (Hz) of each coarse level's fine code 0 and its top fine code
# (LEVEL_TOPS in golf/testbench.py: {tops}) at the line's qcode (qcode 0 where untrimmable); within a
# level f0 = bottom (1 + fine/{steps})^p, with p from the ends.
"""


def _value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, float):
        return f"{value:.7g}" if "e" not in f"{value:.7g}" else repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    if value is None:
        return '"none"'
    return str(value)


def write(lines, path=TABLE):
    text = [HEADER.format(steps=FINE_STEPS, tops=", ".join(str(top) for top in LEVEL_TOPS))]
    for line in sorted(lines, key=lambda line: (line.corner, -line.vdd)):
        text.append("[[point]]")
        text += [f"{key} = {_value(value)}" for key, value in line.to_dict().items()]
        text.append("")
    Path(path).write_text("\n".join(text))


def corners(limits=ROOT / "signoff/golf.limits.toml"):
    """The specification's corners."""
    try:
        return [corner["name"] for corner in tomllib.loads(Path(limits).read_text())["corner"]]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"can't read the corners in {limits}: {error}") from None


def main(arguments):
    """Collect the table lines from the trim bench's command logs, one run folder a point."""
    if not arguments:
        sys.exit("usage: python3 -m golf.codes RUN_FOLDER...")
    try:
        lines = []
        for folder in arguments:
            log = Path(folder) / "command.log"
            if not log.is_file():
                raise BenchError(f"no trim bench log {log}")
            lines.append(from_log(log.read_text(), str(log)))
        points = [(line.corner, round(line.vdd, 6)) for line in lines]
        if len(set(points)) != len(points):
            raise BenchError(f"points repeat: {points}")
        missing = sorted(set(corners()) - {line.corner for line in lines})
        if missing:
            raise BenchError(f"no line for the corners {', '.join(missing)}")
    except BenchError as error:
        sys.exit(f"trim table: {error}")
    write(lines)
    for line in lines:
        codes = f"fcode {line.fcode}, qcode {line.qcode}" if line.trimmable else "untrimmable"
        print(f"{line.corner} {line.vdd:g} V: {codes}")


if __name__ == "__main__":
    main(sys.argv[1:])
