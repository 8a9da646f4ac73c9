#!/usr/bin/env python3
"""Random stimulus for the sequencer's testbench, and the reference's expected outputs beside it."""

import argparse
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import seq_reference as reference  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "seq"
PERIOD = reference.PERIOD_PS
CLOSE_PS = (2, 3, 5, 10, 40, 200, 1000)  # distances from a clock edge
SETTLE_EDGES = 12


class Stimulus:
    def __init__(self, rng):
        self.rng = rng
        self.events = [(0, 0, 0)]
        self.late = set()  # indices of releases of RST_N that en_meta misses
        self.en = 0
        self.rst_n = 0
        self.edge = 1  # the next change is sampled at this rising edge

    def offset(self, low):
        """A time in the cycle ahead of self.edge, after low, often close to one of its edges."""
        start = reference.edge_time(self.edge - 1)
        earliest = max(low - start + 1, 2)
        if earliest > PERIOD - 2:
            self.edge += 1
            return self.offset(low)
        draw = self.rng.random()
        if draw < 0.35:
            wanted = PERIOD - self.rng.choice(CLOSE_PS)
        elif draw < 0.7:
            wanted = self.rng.choice(CLOSE_PS)
        else:
            wanted = self.rng.randint(2, PERIOD - 2)
        if wanted < earliest:
            wanted = self.rng.randint(earliest, PERIOD - 2)
        return start + wanted

    def set(self, en=None, rst_n=None):
        en = self.en if en is None else en
        rst_n = self.rst_n if rst_n is None else rst_n
        time = self.offset(self.events[-1][0])
        self.events.append((time, en, rst_n))
        self.en, self.rst_n = en, rst_n

    def hold(self, edges):
        self.edge += edges

    def glitch(self, name):
        """A pulse of EN or RST_N that starts and ends between two edges."""
        start = reference.edge_time(self.edge - 1)
        earliest = max(self.events[-1][0] - start + 1, 2)
        if earliest > PERIOD - 3:
            self.edge += 1
            return self.glitch(name)
        for time in sorted(self.rng.sample(range(start + earliest, start + PERIOD - 1), 2)):
            setattr(self, name, 1 - getattr(self, name))
            self.events.append((time, self.en, self.rst_n))

    def late_release(self):
        """RST_N rises 2 ps before an edge, inside the flip-flops' recovery window, and the
        testbench holds en_meta in reset through that edge. The reset synchroniser hides
        this, so the reference's outputs are those of an ordinary release."""
        if self.rst_n:
            raise ValueError("a late release needs RST_N low before it")
        time = reference.edge_time(self.edge) - 2
        if time - self.events[-1][0] < 2:
            self.edge += 1
            return self.late_release()
        self.late.add(len(self.events))
        self.events.append((time, self.en, 1))
        self.rst_n = 1
        self.edge += 1

    def wake(self, edges):
        self.set(en=1)
        self.hold(edges)


# SCENARIOS

def power_down(stimulus, edges=None):
    stimulus.set(en=0)
    stimulus.hold(edges or stimulus.rng.randint(4, 8))


def full_wakes(stimulus):
    for _ in range(4):
        stimulus.wake(reference.PG_EDGE + stimulus.rng.randint(1, 30))
        power_down(stimulus)


def en_drops(stimulus):
    """EN falls at every edge of the wake, then returns early or late."""
    for high_edges in range(1, reference.PG_EDGE + 4):
        stimulus.wake(high_edges)
        power_down(stimulus, stimulus.rng.choice((1, 2, 3, 5, 8)))


def mid_wake_resets(stimulus):
    """RST_N pulses at every edge of the wake, with EN held, dropped or left low."""
    rng = stimulus.rng
    for high_edges in range(1, reference.PG_EDGE + 4):
        stimulus.wake(high_edges)
        stimulus.set(rst_n=0)
        if rng.random() < 0.3:
            stimulus.set(en=0)
        stimulus.hold(rng.choice((0, 1, 1, 2, 4)))
        stimulus.set(rst_n=1)
        stimulus.set(en=rng.choice((0, 1)))
        stimulus.hold(rng.randint(3, reference.PG_EDGE + 6))
        power_down(stimulus)


def glitches(stimulus):
    rng = stimulus.rng
    for _ in range(12):
        stimulus.hold(rng.randint(1, 3))
        stimulus.glitch(rng.choice(("en", "rst_n")))
        stimulus.hold(rng.randint(1, 6))
    stimulus.wake(reference.PG_EDGE + 2)
    for _ in range(6):
        stimulus.glitch("en")
        stimulus.hold(rng.randint(1, 4))
    stimulus.glitch("rst_n")
    stimulus.hold(reference.PG_EDGE + 2)
    power_down(stimulus)


def resets_at_rest(stimulus):
    """A reset in power-down, and one with PG high while EN stays high."""
    rng = stimulus.rng
    stimulus.hold(3)
    stimulus.set(rst_n=0)
    stimulus.hold(rng.randint(0, 3))
    stimulus.set(rst_n=1)
    stimulus.hold(6)
    stimulus.wake(reference.PG_EDGE + 3)
    stimulus.set(rst_n=0)
    stimulus.hold(2)
    stimulus.set(rst_n=1)
    stimulus.hold(reference.PG_EDGE + 3)
    power_down(stimulus)


def late_releases(stimulus):
    """Core resets whose release en_meta misses: with PG high, in mid-wake, early in a wake,
    with EN falling during the reset, and in power-down."""
    rng = stimulus.rng
    for high_edges in (reference.PG_EDGE + 4, 20, 3):
        stimulus.wake(high_edges)
        stimulus.set(rst_n=0)
        stimulus.hold(rng.randint(0, 3))
        stimulus.late_release()
        stimulus.hold(reference.PG_EDGE + 6)
    stimulus.set(rst_n=0)
    stimulus.set(en=0)
    stimulus.hold(1)
    stimulus.late_release()
    stimulus.hold(8)
    stimulus.set(rst_n=0)
    stimulus.hold(2)
    stimulus.late_release()
    stimulus.hold(8)


def random_walk(stimulus, edges=600):
    rng = stimulus.rng
    for _ in range(edges):
        draw = rng.random()
        if draw < 0.04:
            stimulus.set(en=1 - stimulus.en)
        elif draw < 0.05:
            stimulus.set(rst_n=1 - stimulus.rst_n)
        elif draw < 0.06:
            stimulus.glitch(rng.choice(("en", "rst_n")))
        elif stimulus.rst_n == 0 and draw < 0.3:
            stimulus.set(rst_n=1)
        stimulus.hold(1)


def generate(seed):
    stimulus = Stimulus(random.Random(seed))
    stimulus.hold(2)
    stimulus.set(rst_n=1)
    stimulus.hold(4)
    for scenario in (full_wakes, en_drops, mid_wake_resets, glitches, resets_at_rest, late_releases,
                     random_walk):
        scenario(stimulus)
    return stimulus.events, stimulus.late, stimulus.edge + SETTLE_EDGES


# FILES

def write_cases(folder, seed):
    events, late, edges = generate(seed)
    expected = reference.simulate(events, edges)
    folder.mkdir(parents=True, exist_ok=True)
    made_by = f"Generated by scripts/seq_cases.py --seed {seed}, expected outputs from scripts/seq_reference.py. Do not edit."

    lines = [f"# {made_by}", "# late 1: en_meta leaves reset one edge after the other flip-flops",
             "# time_ps en rst_n late"]
    lines += [f"{time} {en} {rst_n} {int(index in late)}" for index, (time, en, rst_n) in enumerate(events)]
    lines.append(f"end {len(events)}")
    (folder / "stimulus.txt").write_text("\n".join(lines) + "\n")

    lines = [f"# {made_by}", "# time_ps " + " ".join(reference.OUTPUTS)]
    lines += [f"{time} " + " ".join(map(str, values)) for time, values in expected]
    lines.append(f"end {len(expected)}")
    (folder / "expected.txt").write_text("\n".join(lines) + "\n")
    return len(events), len(expected)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", type=Path, default=CASES)
    args = parser.parse_args()
    events, samples = write_cases(args.out, args.seed)
    print(f"{args.out}: {events} input changes, {samples} samples")


if __name__ == "__main__":
    main()
