# ------------------------------------------------------------------------------
# merge_parallel.py  parallel units of an extracted netlist written as one device
# ------------------------------------------------------------------------------
# Magic's extraction writes each unit transistor of the ramp source as its own
# device: 949 of them, most of them units of the mirror array in parallel.
# ngspice then spends minutes on a converter run that takes seconds on the
# schematic. This script writes a netlist in which the MOSFETs that share all
# four nets, model, w and l are one device with m = mult = N, as the schematic
# writes them:
#
#   - drain and source are exchanged where needed, so that a unit drawn the
#     other way round joins its group;
#   - ad, as, pd and ps of the merged device are the group's means, so that
#     N times each is the group's total junction area and perimeter;
#   - mult = N scales the kit's mismatch draw by 1/sqrt(N), the spread of the
#     sum of N independent draws;
#   - units in series, as in the fine trim stacks, stay one device each,
#     because no two of them share both drain and source;
#   - every other line (capacitors, resistors, MIM capacitors, the wiring
#     capacitances) is copied unchanged.
#
# Run as: python3 -m pyramp.merge_parallel IN.spice OUT.spice
import sys
from collections import OrderedDict
from pathlib import Path

FET_MARK = "fet_"
SIZE_KEYS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def parse_value(text):
    """A SPICE number with Magic's suffixes (k, u, n, p, f, m, meg)."""
    scales = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    lowered = text.lower()
    for suffix in ("meg", "k", "m", "u", "n", "p", "f"):
        if lowered.endswith(suffix):
            return float(lowered[: -len(suffix)]) * scales[suffix]
    return float(lowered)


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation line before any card")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def parse_fet(card):
    """(name, [d, g, s, b], model, params) of an X card naming a MOSFET, else None."""
    words = card.split()
    if not words or words[0][0] not in "Xx":
        return None
    models = [i for i, word in enumerate(words) if "=" not in word and FET_MARK in word and i > 0]
    if not models:
        return None
    index = models[0]
    nets = words[1:index]
    if len(nets) != 4:
        raise NetlistError(f"MOSFET with {len(nets)} nets: {card}")
    params = OrderedDict()
    for word in words[index + 1:]:
        if "=" not in word:
            raise NetlistError(f"unparsed parameter {word!r} in: {card}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("m", "mult", "nf"):
        if key in params:
            raise NetlistError(f"already multiplied ({key}=): {card}")
    for key in SIZE_KEYS + ("w", "l"):
        if key not in params:
            raise NetlistError(f"no {key} in: {card}")
    return words[0], nets, words[index], params


def merge(cards):
    """The merged cards and the number of MOSFETs before and after."""
    groups = OrderedDict()
    order = []
    for card in cards:
        fet = parse_fet(card)
        if fet is None:
            order.append(("card", card))
            continue
        name, (drain, gate, source, bulk), model, params = fet
        sizes = {key: parse_value(params[key]) for key in SIZE_KEYS}
        if source < drain:
            drain, source = source, drain
            sizes["ad"], sizes["as"] = sizes["as"], sizes["ad"]
            sizes["pd"], sizes["ps"] = sizes["ps"], sizes["pd"]
        extra = tuple((k, v) for k, v in params.items() if k not in SIZE_KEYS)
        key = (drain, gate, source, bulk, model, extra)
        if key not in groups:
            groups[key] = {"name": name, "sizes": []}
            order.append(("group", key))
        groups[key]["sizes"].append(sizes)

    merged = []
    for kind, item in order:
        if kind == "card":
            merged.append(item)
            continue
        drain, gate, source, bulk, model, extra = item
        group = groups[item]
        count = len(group["sizes"])
        means = {key: sum(s[key] for s in group["sizes"]) / count for key in SIZE_KEYS}
        words = [group["name"], drain, gate, source, bulk, model]
        words += [f"{k}={v}" for k, v in extra]
        words += [f"{key}={means[key]:.10g}" for key in SIZE_KEYS]
        if count > 1:
            words += [f"m={count}", f"mult={count}"]
        merged.append(" ".join(words))
    before = sum(len(g["sizes"]) for g in groups.values())
    return merged, before, len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m pyramp.merge_parallel IN.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        print(f"merge_parallel: {source}: no such netlist", file=sys.stderr)
        return 1
    try:
        cards = join_continuations(source.read_text().splitlines())
        merged, before, after = merge(cards)
    except (NetlistError, ValueError) as error:
        print(f"merge_parallel: {source}: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"merge_parallel: {source}: no MOSFET found", file=sys.stderr)
        return 1
    header = (f"* Written by pyramp/merge_parallel.py from {source.name}: "
              f"{before} MOSFETs merged into {after}\n")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + "\n".join(merged) + "\n")
    print(f"merge_parallel: {before} MOSFETs into {after}, {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
