"""Closed-loop stimulus: a behavioural pipeline answering the reference logic, one line a cycle."""

from . import schedule as S
from .logic_model import Digital
from .pipeline_model import Pipeline

ODD = (1, 3, 5)
EVEN = (2, 4, 6)


class Run:
    """Drives the cycle model the way the Icarus benches drive the RTL.

    Cycle m: odd-stage and flash pins set before its posedge, even-stage pins before its
    negedge, CAL, SPEED and RST_N changed just after its negedge."""

    def __init__(self, pipelines=None):
        self.pipelines = pipelines or {0: Pipeline(), 1: Pipeline()}
        self.dig = Digital()
        self.cal = self.speed = self.rst_n = 0
        self.cycle = 0
        self.samples = {}
        self.lines = []
        self.disagree = False
        self.doubt = []

    def _sample(self, n):
        return self.samples.get(n, {})

    def _convert(self, n, k, vin, en, val):
        pipeline = self.pipelines[self.speed]
        h, l, d, vout = pipeline.stage(k, vin, en, val)
        if self.disagree and en:
            h, l = (0, 1) if val else (1, 0)
        self.samples.setdefault(n, {})[k] = (h, l, vout)

    def _back(self, n):
        pipeline = self.pipelines[self.speed]
        s = self.samples[n]
        v = s[3][2]
        for k in (4, 5, 6):
            h, l, _, v = pipeline.stage(k, v)
            s[k] = (h, l, v)
        s["flash"] = pipeline.flash(v)

    def step(self, vin, cal=None, speed=None, rst_n=None):
        m = self.cycle
        h, l = {}, {}
        for k, age in ((1, 1), (3, 2), (5, 3)):
            h[k], l[k], _ = self._sample(m - age).get(k, (0, 0, 0.0))
        flash = self._sample(m - 4).get("flash", (0, 0, 0))
        if self.rst_n:
            self.dig.posedge(self.cal, self.speed, h, l, flash)
        pos = self.dig.outputs()
        en, val = pos["force_en"], pos["force_val"]
        self._convert(m, 1, vin, en[1], val[1])
        if m - 1 in self.samples and 2 in self.samples[m - 1]:
            self._convert(m - 1, 3, self.samples[m - 1][2][2], en[3], val[3])
            self._back(m - 1)

        for k, age in ((2, 1), (4, 2), (6, 3)):
            h[k], l[k], _ = self._sample(m - age).get(k, (0, 0, 0.0))
        if self.rst_n:
            self.dig.negedge(h, l)
        en2, val2 = self.dig.force_en[2], self.dig.force_val[2]
        self._convert(m, 2, self.samples[m][1][2], en2, val2)

        self.cal = self.cal if cal is None else int(cal)
        self.speed = self.speed if speed is None else int(speed)
        self.rst_n = self.rst_n if rst_n is None else int(rst_n)
        if not self.rst_n:
            self.dig.reset()
        neg = self.dig.outputs()

        odd = [h[1], l[1], h[3], l[3], h[5], l[5], *flash]
        even = [h[2], l[2], h[4], l[4], h[6], l[6]]
        self.lines.append((self.cal, self.speed, self.rst_n, bits(odd), bits(even),
                           pack(pos), force_bits(neg)))
        self.samples.pop(m - 8, None)
        self.cycle += 1
        return pos

    def idle(self, cycles, vin=0.0, **pins):
        for _ in range(cycles):
            self.step(vin, **pins)

    def calibrate(self, speed, change="guard", drop_after=None, before=0.0, shift=0):
        """CAL high from this cycle until BUSY falls (or for drop_after cycles); shift moves
        the level table by whole conversions."""
        c0 = self.cycle
        self.step(before, cal=1, speed=speed)
        seen = False
        while True:
            cycle = self.cycle
            if drop_after is not None and cycle - c0 >= drop_after:
                break
            out = self.step(S.level_volts(cycle + shift, c0, before, change))
            seen = seen or out["busy"]
            if seen and not out["busy"]:
                break
            if cycle - c0 > 20000:
                raise RuntimeError("BUSY never fell")
        self.step(0.0, cal=0)
        return c0

    def write(self, path):
        with open(path, "w") as f:
            for line in self.lines:
                f.write(" ".join(f"{v:x}" for v in line) + "\n")


def bits(values):
    word = 0
    for v in values:
        word = (word << 1) | int(bool(v))
    return word


def force_bits(out):
    en, val = out["force_en"], out["force_val"]
    return bits([en[3], en[2], en[1], val[3], val[2], val[1]])


def pack(out):
    return (force_bits(out) << 12) | (int(out["busy"]) << 11) | (int(out["calerr"]) << 10) \
        | out["dout"]
