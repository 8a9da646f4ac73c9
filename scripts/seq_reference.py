"""Reference of the sequencer's wake and power-down, cycle by cycle at the rising clock edges.

Edges are numbered as in the wake table of the architecture: EN is sampled at edge 1,
reaches en_sync at edge 2, and the outputs follow from edge 3. Times are integer
picoseconds. The clock rises at HALF_PERIOD_PS + k * PERIOD_PS. RST_N acts at once when
it falls and holds every register cleared while low. Its release passes through the two
flip-flops of the reset synchroniser, so the other registers are clocked again from the
third rising edge after RST_N rises. An input change may lie anywhere except within 1 ps
of a rising edge, where the outputs are sampled.
"""

from dataclasses import dataclass, field

PERIOD_PS = 125_000
HALF_PERIOD_PS = PERIOD_PS // 2

# WAKE TABLE
SET_BIAS_EDGE = 3
SET_SS_EDGE = 10
SET_NCG_EDGE = 34
PG_EDGE = 39
RELEASE_EDGES = 2  # reset synchroniser

OUTPUTS = ("set_bias", "reset_bias", "set_ss", "reset_ss", "set_ncg", "reset_ncg", "pg")


class StimulusError(ValueError):
    pass


def edge_time(index):
    return HALF_PERIOD_PS + index * PERIOD_PS


def sample_times(index):
    """Just after rising edge index, and just before the next one."""
    return edge_time(index) + 1, edge_time(index + 1) - 1


@dataclass
class Sequencer:
    release_edges: int = 0  # edges seen by the reset synchroniser, saturates at RELEASE_EDGES
    en_meta: int = 0
    en_sync: int = 0
    edges_since_reset: int = 0  # saturates at 2, when the reset outputs are armed
    wake_edges: int = 0  # edges seen with en_sync high, since it last was low
    out: dict = field(default_factory=lambda: dict.fromkeys(OUTPUTS, 0))

    def clock(self, en):
        if self.release_edges < RELEASE_EDGES:
            self.release_edges += 1
            return

        awake = self.en_sync == 1
        edge = SET_BIAS_EDGE + self.wake_edges if awake else 0
        armed = self.edges_since_reset >= 2
        released = not any(self.out[name] for name in ("pg", "set_bias", "set_ss", "set_ncg"))
        power_down = int(armed and not awake and released)

        self.out = {
            "set_bias": int(awake and edge >= SET_BIAS_EDGE),
            "set_ss": int(awake and edge >= SET_SS_EDGE),
            "set_ncg": int(awake and edge >= SET_NCG_EDGE),
            "pg": int(awake and edge >= PG_EDGE),
            "reset_bias": power_down,
            "reset_ss": power_down,
            "reset_ncg": power_down,
        }
        self.wake_edges = self.wake_edges + 1 if awake else 0
        self.en_sync, self.en_meta = self.en_meta, en
        self.edges_since_reset = min(self.edges_since_reset + 1, 2)

    def outputs(self):
        return tuple(self.out[name] for name in OUTPUTS)


def check_stimulus(events):
    if not events or events[0][0] != 0 or events[0][2] != 0:
        raise StimulusError("the stimulus must assert RST_N at time 0")
    previous = -1
    for time, en, rst_n in events:
        if time <= previous:
            raise StimulusError(f"event at {time} ps is not after {previous} ps")
        if en not in (0, 1) or rst_n not in (0, 1):
            raise StimulusError(f"event at {time} ps: EN and RST_N must be 0 or 1")
        if (time - HALF_PERIOD_PS + 1) % PERIOD_PS <= 2:
            raise StimulusError(f"event at {time} ps is within 1 ps of a rising edge")
        previous = time


def simulate(events, edges):
    """Expected outputs at both samples of every cycle, as (time, outputs), for edges 0 to edges - 1."""
    check_stimulus(events)
    timeline = [(time, 0, (en, rst_n)) for time, en, rst_n in events]
    for index in range(edges):
        timeline.append((edge_time(index), 1, None))
        timeline += [(time, 2, None) for time in sample_times(index)]
    timeline.sort(key=lambda item: (item[0], item[1]))

    sequencer = Sequencer()
    en, rst_n = events[0][1], events[0][2]
    expected = []
    for time, kind, change in timeline:
        if kind == 0:
            en, rst_n = change
            if not rst_n:
                sequencer = Sequencer()
        elif kind == 1:
            if rst_n:
                sequencer.clock(en)
        else:
            expected.append((time, sequencer.outputs()))
    return expected
