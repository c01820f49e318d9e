import math
from dataclasses import dataclass
from fractions import Fraction

DUMMY = "dummy"

# an odd row count puts the bank's centre on a row, where the odd units of every device are placed
ROWS = 3

NMIRROR = ("M3", "M4", "M5", "M6")
NMIRROR_BESIDE = ("MC6", "M7")
PMIRROR = ("M9", "M10", "M11", "M12")
PMIRROR_ENDS = "M13"


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Block:
    """rows of one placement grid, row 0 at the bottom, each with a dummy at both ends"""
    rows: tuple

    def counts(self):
        found = {}
        for row in self.rows:
            for name in row:
                if name != DUMMY:
                    found[name] = found.get(name, 0) + 1
        return found

    def centroid(self, name):
        """(x, y) of the device's units from the block's centre, in unit pitches and row pitches; rows are centred
        on one another"""
        x = y = Fraction(0)
        count = 0
        middle = Fraction(len(self.rows) - 1, 2)
        for index, row in enumerate(self.rows):
            centre = Fraction(len(row) - 1, 2)
            for column, found in enumerate(row):
                if found == name:
                    x += column - centre
                    y += index - middle
                    count += 1
        if not count:
            raise KeyError(name)
        return x / count, y / count


@dataclass(frozen=True)
class Pattern:
    """the matched bank's block first, then the blocks placed beside it"""
    cell: str
    blocks: tuple

    @property
    def bank(self):
        return self.blocks[0]

    @property
    def rows(self):
        return tuple(row for block in self.blocks for row in block.rows)

    def counts(self):
        found = {}
        for block in self.blocks:
            for name, count in block.counts().items():
                found[name] = found.get(name, 0) + count
        return found

    def block_of(self, name):
        holding = [block for block in self.blocks if name in block.counts()]
        if len(holding) != 1:
            raise KeyError(name)
        return holding[0]

    def centroid(self, name):
        """(x, y) in unit pitches and row pitches from the centre of the block that holds the device"""
        x, y = self.block_of(name).centroid(name)
        return float(x), float(y)

    def text(self):
        width = max(len(name) for row in self.rows for name in row)
        lines = [f"{self.cell}, top row first"]
        for number, block in enumerate(self.blocks):
            if number:
                lines.append("")
            for row in reversed(block.rows):
                lines.append(" ".join(f"{name:<{width}}" for name in row).rstrip())
        return "\n".join(lines)


def _whole(name, count):
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise PatternError(f"{name} must have a whole number of units of 1 or more, not {count!r}")


def _spread(weights):
    """each name as many times as its weight, evenly through the sequence (smooth weighted round robin, ties to
    the first name)"""
    weights = {name: weight for name, weight in weights.items() if weight}
    total = sum(weights.values())
    current = dict.fromkeys(weights, 0)
    order = []
    for _ in range(total):
        for name in weights:
            current[name] += weights[name]
        chosen = max(weights, key=lambda name: current[name])
        current[chosen] -= total
        order.append(chosen)
    return order


def interdigitate(counts, rows=ROWS, ends=None):
    """a block of the devices of counts ({name: units}) in rows of equal length, every unit paired with one of
    the same device at its mirror image through the centre; ends ({name: units}) are placed at the row ends"""
    ends = dict(ends or {})
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1 or rows % 2 == 0:
        raise PatternError(f"a bank needs an odd number of rows, not {rows!r}")
    if not counts:
        raise PatternError("a bank needs at least one device")
    for name, count in {**counts, **ends}.items():
        _whole(name, count)
    names = list(counts) + list(ends)
    if DUMMY in names or len(set(names)) != len(names):
        raise PatternError(f"device names must be distinct and not {DUMMY!r}: {', '.join(names)}")
    for name, count in ends.items():
        if count % 2:
            raise PatternError(f"{name} has {count} units, which the row ends cannot hold in mirrored pairs")

    inner = sum(counts.values())
    columns = -(-(inner + sum(ends.values())) // rows)

    # an odd total needs a centre place, an even one must have none
    if columns % 2 != inner % 2:
        columns += 1
    grid = [[None] * columns for _ in range(rows)]
    middle = rows // 2

    def mirror(place):
        return rows - 1 - place[0], columns - 1 - place[1]

    # odd units on the middle row: the smallest odd device at the centre, the others in pairs outwards from it
    odd = sorted((name for name in counts if counts[name] % 2), key=lambda name: counts[name])
    if len(odd) > columns:
        raise PatternError(f"the middle row of {columns} places cannot hold the odd units of {', '.join(odd)}")
    centre = columns // 2
    if columns % 2:
        grid[middle][centre] = odd.pop(0)
        sides = [(centre - step, centre + step) for step in range(1, centre + 1)]
    else:
        sides = [(centre - step, centre - 1 + step) for step in range(1, centre + 1)]
    for (left, right), index in zip(sides, range(0, len(odd), 2)):
        grid[middle][left], grid[middle][right] = odd[index], odd[index + 1]

    # row ends, outermost first
    edges = []
    for depth in range(columns):
        for row in range(rows):
            place = (row, depth)
            if place < mirror(place):
                edges.append(place)
            elif place > mirror(place):
                edges.append(mirror(place))

    def free_edges(wanted):
        found = []
        for place in edges:
            if len(found) == wanted:
                break
            other = mirror(place)
            if grid[place[0]][place[1]] is None and grid[other[0]][other[1]] is None and place not in found:
                found.append(place)
        return found

    # fillers first, so that the end devices sit inside every dummy of their row
    fillers = rows * columns - inner - sum(ends.values())
    for name, pairs in [(DUMMY, fillers // 2), *((name, count // 2) for name, count in ends.items())]:
        for place in free_edges(pairs):
            other = mirror(place)
            grid[place[0]][place[1]] = grid[other[0]][other[1]] = name

    # the remaining pairs, by the half row of the place that comes first (every row below the middle one and
    # the left half of the middle row)
    halves = {}
    for row in range(rows):
        for column in range(columns):
            place = (row, column)
            if grid[row][column] is None and place < mirror(place):
                halves.setdefault(row, []).append(place)
    pairs = {name: count // 2 for name, count in counts.items()}
    free = {row: len(places) for row, places in halves.items()}
    if sum(free.values()) != sum(pairs.values()):
        raise PatternError(f"{sum(free.values())} mirrored pairs of places are left for {sum(pairs.values())} "
                           f"pairs of units")

    # one pair of each device in every half row it can reach, the fewest pairs first and the outer rows first
    share = {row: dict.fromkeys(counts, 0) for row in halves}
    for name in sorted(pairs, key=lambda name: pairs[name]):
        for row in sorted(halves):
            if pairs[name] and free[row] and not (row == middle and name in grid[middle]):
                share[row][name] += 1
                free[row] -= 1
                pairs[name] -= 1

    # the others in proportion, then each half row in its own order, mirrored
    rest = [row for row in sorted(halves) for _ in range(free[row])]
    for row, name in zip(rest, _spread(pairs)):
        share[row][name] += 1
    for row, places in halves.items():
        for place, name in zip(places, _spread(share[row])):
            other = mirror(place)
            grid[place[0]][place[1]] = grid[other[0]][other[1]] = name

    block = Block(tuple((DUMMY, *row, DUMMY) for row in grid))
    if block.counts() != counts | ends:
        raise PatternError(f"the block holds {block.counts()}, not {counts | ends}")
    misses = []
    for name in names:
        x, y = block.centroid(name)
        if abs(x) > Fraction(1, 2) or abs(y) > Fraction(1, 2):
            misses.append(f"{name} at ({float(x):+.2f}, {float(y):+.2f}) pitches")
    if misses:
        raise PatternError(f"no common centroid in {rows} rows of {columns}: {', '.join(misses)} from the centre, "
                           f"more than half a pitch")
    return block


def beside(name, count, width):
    """a block of one device in the fewest odd number of rows that holds no more than width units a row"""
    _whole(name, count)
    rows = 1
    while True:
        block = interdigitate({name: count}, rows)
        if _inner_width(block) <= width or rows >= count:
            return block
        rows += 2


def square_rows(places, pitch_x, pitch_y):
    """the odd row count whose bank, with a dummy at both ends of every row, comes nearest to square"""
    if pitch_x <= 0 or pitch_y <= 0:
        raise PatternError("pitches must be positive")

    def skew(rows):
        columns = -(-places // rows) + 2
        return abs(math.log(columns * pitch_x / (rows * pitch_y)))

    return min(range(1, max(places, 1) + 1, 2), key=skew)


def _inner_width(block):
    return len(block.rows[0]) - 2


def nmirror(record, rows=ROWS):
    """M3 to M6 interdigitated; MC6 and M7 in blocks of their own above, no wider than the bank"""
    bank = interdigitate({name: record.count(name) for name in NMIRROR}, rows)
    blocks = [bank]
    for name in NMIRROR_BESIDE:
        if name in record.devices:
            blocks.append(beside(name, record.count(name), _inner_width(bank)))
    return Pattern("vref_nmirror", tuple(blocks))


def pmirror(record, rows=ROWS):
    """M9 to M12 interdigitated, with M13 at the row ends"""
    bank = interdigitate({name: record.count(name) for name in PMIRROR}, rows,
                         ends={PMIRROR_ENDS: record.count(PMIRROR_ENDS)})
    return Pattern("vref_pmirror", (bank,))


def check(pattern, counts, pitch_x, pitch_y):
    """faults of a pattern against {device: units}: a row without a dummy at both ends, rows of one block of
    unequal length, a wrong count, or a centroid further than half a unit pitch (pitch_x) from the centre of its
    block in x or y; pitches in um, an empty list passes"""
    if not pitch_x > 0 or not pitch_y > 0:
        raise PatternError(f"pitches must be positive, not {pitch_x!r} and {pitch_y!r}")
    faults = []
    number = 0
    for block in pattern.blocks:
        lengths = [len(row) for row in block.rows]
        if not lengths:
            faults.append("a block holds no row")
        elif len(set(lengths)) != 1:
            faults.append(f"rows {number} to {number + len(lengths) - 1} differ in length "
                          f"({', '.join(str(length) for length in lengths)})")
        for row in block.rows:
            if len(row) < 3 or row[0] != DUMMY or row[-1] != DUMMY:
                faults.append(f"row {number} does not hold units between dummies at both ends")
            number += 1

    found = pattern.counts()
    for name in sorted(set(found) - set(counts)):
        faults.append(f"{name}: {found[name]} units in the pattern, none expected")
    limit = pitch_x / 2
    for name, count in counts.items():
        if found.get(name, 0) != count:
            faults.append(f"{name}: {found.get(name, 0)} units, {count} expected")
        if not found.get(name):
            continue
        try:
            x, y = pattern.centroid(name)
        except KeyError:
            faults.append(f"{name}: units in more than one block")
            continue
        dx, dy = x * pitch_x, y * pitch_y
        if abs(dx) > limit * (1 + 1e-9) or abs(dy) > limit * (1 + 1e-9):
            faults.append(f"{name}: centroid ({dx:+.3f}, {dy:+.3f}) um from the centre, more than half the "
                          f"{pitch_x:g} um unit pitch")
    return faults
