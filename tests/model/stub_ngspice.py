# ------------------------------------------------------------------------------
# stub_ngspice.py     ngspice stand-in that replays the model's decks
# ------------------------------------------------------------------------------

"""Answers the model's decks as ngspice would, from tests/cases/model_decks.json.

A stage deck gets a raw file whose places have the delays of that file,
moved by a fixed pattern of the characterisation seed named in the deck's
header, and a second raw file with STOP alone where the deck sets also_alone;
the arbiter deck gets its offsets printed the same way.
"""

import json
import re
import sys
import zlib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "tests/measure")]

from measure import model  # noqa: E402
from synthetic import NS, PS, Bench, Wave  # noqa: E402

CASES   = ROOT / "tests/cases/model_decks.json"
LAYOUTS = {"stages": model.stage_layout, "section copies": model.section_copies_layout,
           "line copies": model.line_copies_layout}
LAUNCH  = {"start": 0.8 * NS, "stop": 1.9 * NS}


def moved(key, seed, spread):
    """A deviation in ps fixed by the place and the seed, zero without mismatch."""
    if seed is None:
        return 0.0
    return ((zlib.crc32(f"{key}/{seed}".encode()) % 2001) / 1000 - 1) * spread


def nominal(cases, side, key):
    """Tap, drive and latch delays of a place; a start segment's delta is the
    code width times its weight, half of it in a line's first stage."""
    tap, drive = cases["stop"]
    if side == "stop":
        return [tap, drive]
    line, stage = (int(field) for field in key.split(":")[-1].split("_"))
    weight = 2 ** line * (1 if stage == 1 else 2)
    return [tap + cases["code_width"] * weight, drive, cases["latch"]]


def falling(bench, name, time):
    """A latch node high from the start that falls at TIME."""
    bench.waves[name] = Wave(bench.vdd).to(time, 0.0).to(5.8 * NS, bench.vdd)


def waves(layout, cases, seed, alone=False):
    bench = Bench(6 * NS)
    for side, pin in layout["pins"].items():
        bench.pulse(pin, LAUNCH[side], 5.8 * NS)
    rises = {}
    for key, (side, outputs) in layout["buffers"].items():
        for index, output in enumerate(outputs):
            rises[output] = LAUNCH[side] + (cases["buffer"] + index
                                            + moved(f"{key}{index}", seed, 1.0)) * PS
            bench.pulse(output, rises[output], 5.8 * NS)
    falls = {}
    for side in model.SIDES:
        for key, nodes in layout[side].items():
            before, tap, after = nodes[:3]
            values = [value + moved(f"{key}{index}", seed, 2.0)
                      for index, value in enumerate(nominal(cases, side, key))]
            falls[key] = rises[before] + values[0] * PS
            bench[tap].to(0.5 * NS, bench.vdd, slew=0.2 * NS).to(falls[key], 0.0)
            rises[after] = falls[key] + values[1] * PS
            bench.pulse(after, rises[after], 5.8 * NS)
            if side == "start":
                falling(bench, nodes[3][0], falls[key] + values[2] * PS)
    for key, (tap, latch, way) in layout["latch"].items():
        moved_at = falls[tap] + (cases["alone_latch" if alone else "latch"]
                                 + moved(key, seed, 1.0)) * PS
        if way == model.RISING:
            bench.pulse(latch[0], moved_at, 5.8 * NS)
        else:
            falling(bench, latch[0], moved_at)
    return bench


def answer(deck):
    """What ngspice prints for DECK; a stage deck's raw file goes beside it."""
    text = deck.read_text()
    title = text.splitlines()[0]
    header = Path(re.search(r"^\.include (\S*header\.spice)$", text, re.M).group(1)).read_text()
    seed = int(re.search(r"seed=(\d+)", header).group(1)) if "_mismatch" in header else None
    cases = json.loads(CASES.read_text())
    if "model arbiters:" in title:
        lines = ["offsets_found = 1"]
        for kind in ("offset", "input_offset"):
            lines += [f"{kind}{index}_ps = {offset + moved(f'{kind}{index}', seed, 0.5)}"
                      for index, offset in enumerate(cases[f"{kind}s"], 1)]
        return "\n".join(lines) + "\n"
    for name, layout in LAYOUTS.items():
        if f"model {name}:" in title:
            waves(layout(), cases, seed).write(deck.parent / "waves.raw")
            if re.search(r"^\.param also_alone = 1$", text, re.M):
                waves(model.stop_alone_layout(), cases, seed, True).write(deck.parent / "alone.raw")
            return "binary raw file \"waves.raw\"\n"
    raise SystemExit(f"stub ngspice: no deck {title}")


if __name__ == "__main__":
    print(answer(Path(sys.argv[-1])), end="")
