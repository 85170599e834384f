import math
from collections.abc import Mapping
from dataclasses import dataclass
from fractions import Fraction
from numbers import Integral

DUMMY = "dummy"
SPREAD_LIMIT = 0.5  # in pitches
TOLERANCE = 1e-9
GROWTH_LIMIT = 2  # extra columns (or rows) tried on a free grid
SWAP_LIMIT = 64  # local search steps per grid
LETTERS = "abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ0123456789"

Site = tuple[int, int]


class PlacementError(ValueError):
    pass


# PLACEMENT


@dataclass
class Placement:
    grid: list[list[str]]  # row 0 at the bottom
    pitch: tuple[float, float] = (1.0, 1.0)
    rows: int | None = None
    columns: int | None = None
    dummy_ring: bool = False

    def __post_init__(self) -> None:
        if not self.grid or not self.grid[0]:
            raise PlacementError("empty placement grid")
        widths = {len(row) for row in self.grid}
        if len(widths) != 1:
            raise PlacementError(f"placement grid rows differ in length: {sorted(widths)}")
        if self.rows not in (None, len(self.grid)) or self.columns not in (None, len(self.grid[0])):
            raise PlacementError(
                f"grid is {len(self.grid)} x {len(self.grid[0])}, "
                f"not {self.rows} x {self.columns}"
            )
        self.rows = len(self.grid)
        self.columns = len(self.grid[0])
        self.pitch = (float(self.pitch[0]), float(self.pitch[1]))

    def devices(self) -> list[str]:
        return sorted({name for row in self.grid for name in row} - {DUMMY})

    def sites(self, name: str) -> list[Site]:
        return [
            (row, col)
            for row, names in enumerate(self.grid)
            for col, placed in enumerate(names)
            if placed == name
        ]

    def position(self, row: int, col: int) -> tuple[float, float]:
        return (col * self.pitch[0], row * self.pitch[1])

    def centroid(self, name: str) -> tuple[float, float]:
        sites = self.sites(name)
        if not sites:
            raise PlacementError(f"no device {name!r} in the placement")
        return self._mean(sites)

    def core_centroid(self) -> tuple[float, float]:
        """Centroid of every unit that is not a dummy."""
        sites = [site for name in self.devices() for site in self.sites(name)]
        if not sites:
            raise PlacementError("the placement holds only dummies")
        return self._mean(sites)

    def centroid_spread(self) -> float:
        """Largest distance, in pitches, from a device centroid to the core centroid."""
        devices = self.devices()
        if not devices:
            return 0.0
        core_x, core_y = self.core_centroid()
        spread = 0.0
        for name in devices:
            x, y = self.centroid(name)
            dx = (x - core_x) / self.pitch[0]
            dy = (y - core_y) / self.pitch[1]
            spread = max(spread, math.hypot(dx, dy))
        return spread

    def _mean(self, sites: list[Site]) -> tuple[float, float]:
        positions = [self.position(row, col) for row, col in sites]
        return (
            sum(x for x, _ in positions) / len(positions),
            sum(y for _, y in positions) / len(positions),
        )

    def __str__(self) -> str:
        devices = self.devices()
        letters = {DUMMY: "."}
        for index, name in enumerate(devices):
            letters[name] = LETTERS[index] if index < len(LETTERS) else "?"
        lines = [" ".join(letters[name] for name in row) for row in reversed(self.grid)]
        lines.append("  ".join(f"{letters[name]}={name}" for name in devices))
        return "\n".join(lines)


# REQUEST CHECKS


def _check_units(units: Mapping[str, int] | list[tuple[str, int]]) -> dict[str, int]:
    items = list(units.items()) if isinstance(units, Mapping) else list(units)
    if not items:
        raise PlacementError("no devices to place")

    counts: dict[str, int] = {}
    for item in items:
        if not isinstance(item, tuple) or len(item) != 2:
            raise PlacementError(f"expected (name, units), got {item!r}")
        name, count = item
        if not isinstance(name, str):
            raise PlacementError(f"device name {name!r} is not a string")
        if not name.strip():
            raise PlacementError("empty device name")
        if name == DUMMY:
            raise PlacementError(f"device name {DUMMY!r} is reserved for filler sites")
        if name in counts:
            raise PlacementError(f"device {name!r} is given twice")
        if isinstance(count, bool) or not isinstance(count, Integral):
            raise PlacementError(f"device {name!r}: unit count {count!r} is not an integer")
        if count <= 0:
            raise PlacementError(f"device {name!r} has {count} units; it needs at least one")
        counts[name] = int(count)
    return dict(sorted(counts.items()))


def _check_size(value: int | None, what: str) -> None:
    if value is None:
        return
    if isinstance(value, bool) or not isinstance(value, Integral) or value <= 0:
        raise PlacementError(f"{what} must be a positive integer, got {value!r}")


def _grid_sizes(total: int, rows: int | None, columns: int | None) -> list[tuple[int, int]]:
    if rows is not None and columns is not None:
        if total > rows * columns:
            raise PlacementError(
                f"{total} units do not fit in {rows * columns} sites "
                f"({rows} rows x {columns} columns)"
            )
        return [(rows, columns)]
    if columns is not None:
        least = -(-total // columns)
        return [(least + extra, columns) for extra in range(GROWTH_LIMIT + 1)]
    if rows is None:
        columns = math.isqrt(total - 1) + 1
        rows = -(-total // columns)
        return [(rows, columns + extra) for extra in range(GROWTH_LIMIT + 1)]
    least = -(-total // rows)
    return [(rows, least + extra) for extra in range(GROWTH_LIMIT + 1)]


# ASSIGNMENT


def _slots(rows: int, columns: int) -> list[tuple[Site, ...]]:
    """Sites paired with their mirror through the grid centre, innermost first."""
    slots = []
    for row in range(rows):
        for col in range(columns):
            mirror = (rows - 1 - row, columns - 1 - col)
            if (row, col) < mirror:
                slots.append(((row, col), mirror))
            elif (row, col) == mirror:
                slots.append(((row, col),))

    # Doubled offsets keep the distances integer, so ties compare exactly.
    def distance(slot: tuple[Site, ...]) -> int:
        row, col = slot[0]
        return (2 * row - rows + 1) ** 2 + (2 * col - columns + 1) ** 2

    return sorted(slots, key=lambda slot: (distance(slot), slot[0]))


def _assign(counts: dict[str, int], rows: int, columns: int) -> list[list[str]]:
    grid = [[DUMMY] * columns for _ in range(rows)]
    slots = _slots(rows, columns)
    centre = [slot[0] for slot in slots if len(slot) == 1]
    pairs = [slot for slot in slots if len(slot) == 2]

    # odd units
    odd = [name for name in counts if counts[name] % 2]
    odd.sort(key=lambda name: (counts[name], name))
    if len(odd) % 2:
        name = odd.pop(0)
        if centre:
            site = centre[0]
        else:
            # Without a centre site the lone unit takes half of the innermost pair and
            # leaves the other half empty; the core centroid moves least that way.
            site = pairs.pop(0)[0]
        grid[site[0]][site[1]] = name

    # Two odd devices split one pair, so the occupied sites stay point-symmetric
    # and the core centroid stays on the grid centre.
    for first, second in zip(odd[0::2], odd[1::2]):
        site, mirror = pairs.pop(0)
        grid[site[0]][site[1]] = first
        grid[mirror[0]][mirror[1]] = second

    # paired units
    placed = {name: len(_sites_of(grid, name)) for name in counts}
    needed = {name: (counts[name] - placed[name]) // 2 for name in counts}
    dealt = {name: 0 for name in counts}
    for _ in range(sum(needed.values())):
        name = min(
            (name for name in counts if dealt[name] < needed[name]),
            key=lambda name: (Fraction(dealt[name], needed[name]), -counts[name], name),
        )
        for row, col in pairs.pop(0):
            grid[row][col] = name
        dealt[name] += 1
    return grid


def _sites_of(grid: list[list[str]], name: str) -> list[Site]:
    return [
        (row, col)
        for row, names in enumerate(grid)
        for col, placed in enumerate(names)
        if placed == name
    ]


# LOCAL SEARCH


def _offsets(sums: dict[str, tuple[int, int, int]]) -> dict[str, float]:
    """Offset of each device centroid from the core centroid, in sites."""
    total = sum(count for _, _, count in sums.values())
    core_x = sum(x for x, _, _ in sums.values()) / total
    core_y = sum(y for _, y, _ in sums.values()) / total
    return {
        name: math.hypot(x / count - core_x, y / count - core_y)
        for name, (x, y, count) in sums.items()
    }


def _relieve(grid: list[list[str]]) -> None:
    """Swap sites of the worst device while that lowers the spread, up to SWAP_LIMIT times."""
    rows, columns = len(grid), len(grid[0])
    everywhere = [(row, col) for row in range(rows) for col in range(columns)]
    for _ in range(SWAP_LIMIT):
        sums: dict[str, tuple[int, int, int]] = {}
        for row, col in everywhere:
            name = grid[row][col]
            if name != DUMMY:
                x, y, count = sums.get(name, (0, 0, 0))
                sums[name] = (x + col, y + row, count + 1)
        offsets = _offsets(sums)
        worst = max(offsets, key=lambda name: (offsets[name], name))
        best = offsets[worst]
        if best <= SPREAD_LIMIT + TOLERANCE:
            return

        swap = None
        for site in _sites_of(grid, worst):
            for other in everywhere:
                name = grid[other[0]][other[1]]
                if name == worst:
                    continue
                dx, dy = other[1] - site[1], other[0] - site[0]
                trial = dict(sums)
                x, y, count = trial[worst]
                trial[worst] = (x + dx, y + dy, count)
                if name != DUMMY:
                    x, y, count = trial[name]
                    trial[name] = (x - dx, y - dy, count)
                spread = max(_offsets(trial).values())
                if spread < best - TOLERANCE:
                    best, swap = spread, (site, other)
        if swap is None:
            return
        (row, col), (other_row, other_col) = swap
        grid[row][col], grid[other_row][other_col] = grid[other_row][other_col], grid[row][col]


# PLACER


def place(
    units: Mapping[str, int] | list[tuple[str, int]],
    columns: int | None = None,
    dummy_ring: bool = False,
    pitch: tuple[float, float] = (1.0, 1.0),
    rows: int | None = None,
) -> Placement:
    """Common-centroid grid for devices of the given unit counts."""
    counts = _check_units(units)
    _check_size(columns, "columns")
    _check_size(rows, "rows")
    if len(pitch) != 2 or min(pitch) <= 0:
        raise PlacementError(f"pitch must be two positive lengths, got {pitch!r}")

    total = sum(counts.values())
    best = None
    for core_rows, core_columns in _grid_sizes(total, rows, columns):
        grid = _assign(counts, core_rows, core_columns)
        _relieve(grid)
        placement = Placement(grid, pitch)
        if placement.centroid_spread() <= SPREAD_LIMIT + TOLERANCE:
            break
        if best is None or placement.centroid_spread() < best.centroid_spread():
            best = placement
    else:
        request = ", ".join(f"{name}={count}" for name, count in counts.items())
        raise PlacementError(
            f"no common-centroid placement within half a pitch for {request}; "
            f"best spread {best.centroid_spread():.3f} pitch "
            f"on a {best.rows} x {best.columns} grid:\n"
            f"{best}"
        )

    if dummy_ring:
        width = placement.columns + 2
        grid = [[DUMMY] * width]
        grid += [[DUMMY, *row, DUMMY] for row in placement.grid]
        grid += [[DUMMY] * width]
        placement = Placement(grid, pitch, dummy_ring=True)
    return placement
