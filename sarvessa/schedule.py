"""Calibration capture schedule: levels driven on VIN during CAL and their conversion cycles."""

VREF = 0.4
LSB = 2 * VREF / 256

# CAL rising inside cycle c0 (between its posedge and the next one) is seen by the sequencer
# at the posedge opening cycle c0 + CAL_TO_BUSY, where BUSY rises and conversion 0 is sampled
CAL_TO_BUSY = 3

# CAL may fall inside cycle c0 + CAL_HOLD at the earliest: the record then holds the whole
# capture, so the replay's engine can run
CAL_HOLD = 188

# BUSY stays high after this many posedges from its rise, with CAL held high
BUSY_CYCLES = 6333

# dout after the posedge opening cycle n + LATENCY holds the code of the sample taken in cycle n
LATENCY = 6

CONVERSIONS_PER_LEVEL = 3
GUARD, PLUS, TIMES2 = 0, 1, 2

# calibrated stage, offered levels, span at the ADC input (V, differential)
STAGES = ((3, 28, 21.0e-3, 58.9e-3),
          (2, 16, 51.0e-3, 103.7e-3),
          (1, 16, 120.0e-3, 180.0e-3))

# kept pairs per stage
KEEP = {3: 8, 2: 8, 1: 16}

UPDATES = 2048
WEIGHT_FRAC = 18
CODE_FRAC = 10
NOMINAL = {k: 2 ** (7 - k) for k in range(1, 7)}

# stage input inside [3Vref/10, 9Vref/20] is (X_x2 - 128) inside 128/2^(k-1) * [0.3, 0.45];
# with nominal weights X is a whole LSB, so the window is in whole LSB
WINDOW = {2: (20, 28), 3: (10, 14)}


def levels():
    """(stage, index within the stage, volts at the ADC input) in capture order."""
    table = []
    for stage, count, low, high in STAGES:
        step = (high - low) / count
        for index in range(count):
            table.append((stage, index, low + (index + 0.5) * step))
    return table


LEVELS = levels()
CONVERSIONS = CONVERSIONS_PER_LEVEL * len(LEVELS)


def conversion(j):
    """(level number, stage, kind) of capture conversion j."""
    if not 0 <= j < CONVERSIONS:
        raise ValueError(f"conversion {j} outside the capture schedule")
    level = j // CONVERSIONS_PER_LEVEL
    return level, LEVELS[level][0], j % CONVERSIONS_PER_LEVEL


def conversion_cycle(level, kind, cal_cycle):
    """Cycle whose sampling phase takes this conversion, CAL having risen inside cal_cycle."""
    return cal_cycle + CAL_TO_BUSY + CONVERSIONS_PER_LEVEL * level + kind


def level_volts(cycle, cal_cycle, before=0.0, change="guard"):
    """Level on VIN for the sample taken in a cycle; change picks where the guard sample sits:
    'guard' halfway, 'early' on the new level, 'late' on the old one."""
    j = cycle - cal_cycle - CAL_TO_BUSY
    if j < 0:
        return before
    if j >= CONVERSIONS:
        return LEVELS[-1][2]
    level, _, kind = conversion(j)
    new = LEVELS[level][2]
    old = LEVELS[level - 1][2] if level else before
    if kind != GUARD:
        return new
    return {"guard": 0.5 * (old + new), "early": new, "late": old}[change]


def stage_window_volts(stage):
    """Stage-input interval of the two-mode pairs, V."""
    return 3 * VREF / 10, 9 * VREF / 20
