import argparse
import sys
from collections.abc import Mapping
from dataclasses import dataclass, field
from pathlib import Path


class ApplyError(ValueError):
    pass


@dataclass
class Card:
    first: int  # index of its first line
    last: int  # index of its last line, continuations included
    text: str  # continuations joined, inline comment cut

    @property
    def keyword(self) -> str:
        return self.text.split()[0].lower()


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    first: int  # index of the .subckt line
    last: int = -1  # index of the .ends line
    cards: list[Card] = field(default_factory=list)

    @property
    def capacitors(self) -> int:
        return sum(1 for card in self.cards if card.keyword.startswith("c"))


# READING

def cards(lines: list[str], source: str) -> list[Card]:
    """The cards of a netlist, without comments and blank lines."""
    result = []
    for index, line in enumerate(lines):
        text = line.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not result:
                raise ApplyError(f"{source}: line {index + 1}: a continuation line with no card before it")
            result[-1].text += " " + text[1:].strip()
            result[-1].last = index
            continue
        result.append(Card(index, index, text))
    return result


def subcircuits(lines: list[str], source: str) -> tuple[list[Subcircuit], list[Card]]:
    """The subcircuits of a netlist, and the cards outside them."""
    found, outside, current = [], [], None
    for card in cards(lines, source):
        words = card.text.split()
        where = f"{source}: line {card.first + 1}"
        if card.keyword == ".subckt":
            if current is not None:
                raise ApplyError(f"{where}: a .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise ApplyError(f"{where}: a .subckt without a name")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            current = Subcircuit(words[1], ports, card.first)
        elif card.keyword == ".ends":
            if current is None:
                raise ApplyError(f"{where}: .ends without its .subckt")
            if len(words) > 1 and words[1].lower() != current.name.lower():
                raise ApplyError(f"{where}: .ends {words[1]} closes .subckt {current.name}")
            current.last = card.last
            found.append(current)
            current = None
        elif current is not None:
            current.cards.append(card)
        else:
            outside.append(card)
    if current is not None:
        raise ApplyError(f"{source}: .subckt {current.name} has no .ends")
    return found, outside


def read_text(path: Path, what: str) -> str:
    if not path.is_file():
        raise ApplyError(f"no {what} {path}")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ApplyError(f"cannot read {what} {path}: {error}") from None


def read_route(path, name: str) -> tuple[Subcircuit, list[str]]:
    """The one subcircuit of a route netlist, and its lines from .subckt to .ends as written."""
    path = Path(path)
    lines = read_text(path, f"route netlist for {name}").splitlines()
    found, outside = subcircuits(lines, str(path))
    if len(found) != 1:
        raise ApplyError(f"route netlist {path} holds {len(found)} subcircuits, not one")
    stray = [card for card in outside if card.keyword != ".end"]
    if stray:
        raise ApplyError(f"{path}: line {stray[0].first + 1}: {stray[0].text!r} stands outside the subcircuit")
    [block] = found
    if block.name.lower() != name.lower():
        raise ApplyError(f"route netlist {path} defines .subckt {block.name}, not {name}")
    if not block.ports:
        raise ApplyError(f"route netlist {path}: .subckt {block.name} has no ports")
    if not block.cards:
        raise ApplyError(f"route netlist {path}: .subckt {block.name} is empty")
    return block, lines[block.first:block.last + 1]


# APPLYING

def apply_routes(text: str, routes: Mapping[str, str | Path], source: str = "netlist") -> str:
    """The netlist with each named subcircuit's block replaced by the block of its route netlist."""
    if not routes:
        raise ApplyError("no route netlist given")
    names = [name.lower() for name in routes]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ApplyError(f"route netlists for {', '.join(twice)} given more than once")

    lines = text.splitlines(keepends=True)
    found, _ = subcircuits(lines, source)
    if not found:
        raise ApplyError(f"{source} defines no subcircuit")

    replacements = []
    for name, path in routes.items():
        blocks = [block for block in found if block.name.lower() == name.lower()]
        if not blocks:
            hint = ""
            if any(block.capacitors for block in found):
                hint = "; it is an extracted netlist, and Magic's extraction of a cell that holds the array is flat"
            raise ApplyError(f"{source} defines no .subckt {name}{hint}")
        if len(blocks) > 1:
            where = ", ".join(str(block.first + 1) for block in blocks)
            raise ApplyError(f"{source} defines .subckt {name} {len(blocks)} times, at lines {where}")
        [block] = blocks
        if block.capacitors:
            raise ApplyError(f"{source}: .subckt {name} holds {block.capacitors} capacitors of an extraction, "
                             "which its route netlist would drop")

        route, route_lines = read_route(path, name)
        if [port.lower() for port in route.ports] != [port.lower() for port in block.ports]:
            raise ApplyError(f".subckt {name} has ports {' '.join(block.ports)} in {source} but "
                             f"{' '.join(route.ports)} in {path}")
        body = [f"* {name}: route netlist {path}\n"] + [line + "\n" for line in route_lines]
        replacements.append((block, body))

    # bottom up, so that earlier line numbers hold
    for block, body in sorted(replacements, key=lambda item: item[0].first, reverse=True):
        ending = lines[block.last]
        if not ending.endswith(("\n", "\r")):
            body[-1] = body[-1].rstrip("\n")
        lines[block.first:block.last + 1] = body
    return "".join(lines)


def route_option(text: str) -> tuple[str, str]:
    name, equals, path = text.partition("=")
    if not equals or not name.strip() or not path.strip():
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=PATH")
    return name.strip(), path.strip()


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m phenix_tiles.route_apply",
        description="Replace the schematic subcircuits of a netlist that signoff hands a command bench by their "
                    "route netlists.")
    parser.add_argument("netlist", help="the netlist, $SIGNOFF_NETLIST in a command bench")
    parser.add_argument("--route", type=route_option, action="append", required=True, metavar="NAME=PATH",
                        help="a subcircuit and its route netlist, once for each")
    parser.add_argument("--out", required=True, help="file for the netlist with the route netlists in place")
    args = parser.parse_args(argv)

    names = [name.lower() for name, _ in args.route]
    if len(set(names)) != len(names):
        print(f"route_apply: a subcircuit is named by more than one --route: {' '.join(names)}")
        return 1
    try:
        text = read_text(Path(args.netlist), "netlist")
        applied = apply_routes(text, dict(args.route), args.netlist)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(applied)
    except ApplyError as error:
        print(f"route_apply: {error}")
        return 1
    except Exception as error:  # a crash must fail the bench, never pass it
        print(f"route_apply: crashed on {args.netlist}: {type(error).__name__}: {error}")
        return 1
    print(f"route_apply: {', '.join(name for name, _ in args.route)} replaced by route netlists in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
