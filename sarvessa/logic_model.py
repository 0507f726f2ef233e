"""Bit-exact reference of the Sarvessa correction, pair selection and LMS engine, cycle by cycle."""

from . import schedule as S

NOMINAL18 = {k: S.NOMINAL[k] << S.WEIGHT_FRAC for k in range(1, 7)}
OFFSET = 126
WEIGHT_LIMIT = 1 << 26          # 27-bit signed accumulators
CODE_LIMIT = 1 << 23            # 24-bit signed sums

IDLE, CAPTURE, FLUSH, CHECK, ENGINE = range(5)


def decision(h, l):
    return 1 if h else (-1 if l else 0)


def round10(w18):
    return (w18 + 128) >> 8


def xsum(dec, flash, w18):
    """sum d_k W_k + F in units of 2^-10 LSB (no 126 offset); dec = (d1..d6), w18 = {k: W_k}."""
    total = flash << S.CODE_FRAC
    for k in range(1, 7):
        total += dec[k - 1] * round10(w18[k])
    if not -CODE_LIMIT <= total < CODE_LIMIT:
        raise OverflowError("code sum outside 24 bits")
    return total


def x_code(dec, flash, w18):
    return xsum(dec, flash, w18) + (OFFSET << S.CODE_FRAC)


def dout(x):
    """X (10 fractional bits) rounded to a quarter LSB and clipped to 0..1023."""
    q = (x + 128) >> 8
    return min(max(q, 0), 1023)


def clipped(dec, flash, stage):
    back = dec[stage:]
    return (all(d == 1 for d in back) and flash == 3) or (all(d == -1 for d in back) and flash == 0)


def in_window(dec, flash, stage):
    t = (xsum(dec, flash, NOMINAL18) >> S.CODE_FRAC) + OFFSET - 128
    low, high = S.WINDOW[stage]
    return low <= t <= high


def keep_pair(plus, times2, stage):
    """plus, times2: (dec, flash) of the two conversions of one level."""
    if stage == 1:
        return True
    return in_window(*times2, stage) and not clipped(*times2, stage) and not clipped(*plus, stage)


def working(w1, w2, w3):
    return {1: w1, 2: w2, 3: w3, 4: NOMINAL18[4], 5: NOMINAL18[5], 6: NOMINAL18[6]}


def lms_stage(w, stage, pairs):
    """2048 updates of W_stage over its pairs (8 or 16), in place on the working weights w."""
    for n in range(S.UPDATES):
        (dec_a, f_a), (dec_b, f_b) = pairs[n % len(pairs)]
        e = xsum(dec_b, f_b, w) - xsum(dec_a, f_a, w)
        w[stage] += e
        if not -WEIGHT_LIMIT <= w[stage] < WEIGHT_LIMIT:
            raise OverflowError("weight outside 27 bits")
    return w


def calibrate(pairs):
    """pairs: {stage: [(plus, times2), ...]} -> (W1, W2, W3) in 2^-18 LSB."""
    w = working(NOMINAL18[1], NOMINAL18[2], NOMINAL18[3])
    lms_stage(w, 3, pairs[3])
    w[2] = 2 * w[3]
    lms_stage(w, 2, pairs[2])
    w[1] = 2 * w[2]
    lms_stage(w, 1, pairs[1])
    return w[1], w[2], w[3]


def describe(level, kind):
    stage = S.LEVELS[level][0]
    en = {k: k <= stage for k in (1, 2, 3)}
    val = {k: k == stage and kind != S.TIMES2 for k in (1, 2, 3)}
    last = level == len(S.LEVELS) - 1 and kind == S.TIMES2
    return {"cal": True, "last": last, "stage": stage, "kind": kind, "en": en, "val": val}


NONE = {"cal": False, "last": False, "stage": 0, "kind": 0,
        "en": {1: False, 2: False, 3: False}, "val": {1: False, 2: False, 3: False}}


class Digital:
    """Cycle model of sarvessa_digital: call negedge() and posedge() with the pins at each edge."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.cal_meta = self.cal_sync = self.speed_meta = self.speed_sync = 0
        self.p = {1: 0, 3: 0, 5: 0}
        self.pf = 0
        self.n = {2: 0, 4: 0, 6: 0}
        self.chain = {k: [0, 0, 0] for k in range(1, 7)}
        self.sd = [NONE] * 5            # sd0..sd4
        self.ad = NONE
        self.av = ((0,) * 6, 0)
        self.fen2 = self.fval2 = False
        self.dout = 0
        self.state = IDLE
        self.level = self.kind = 0
        self.armed = True
        self.busy = self.calerr = False
        self.cal_speed = 0
        self.plus = ((0,) * 6, 0)
        self.kept = {1: [], 2: [], 3: []}
        self.usable = {1: 0, 2: 0, 3: 0}
        self.ustage = 0
        self.updates = 0
        self.wk = working(NOMINAL18[1], NOMINAL18[2], NOMINAL18[3])
        self.sets = {0: (NOMINAL18[1], NOMINAL18[2], NOMINAL18[3]),
                     1: (NOMINAL18[1], NOMINAL18[2], NOMINAL18[3])}

    # outputs
    @property
    def force_en(self):
        return {1: self.sd[0]["en"][1], 2: self.fen2, 3: self.sd[1]["en"][3]}

    @property
    def force_val(self):
        return {1: self.sd[0]["val"][1], 2: self.fval2, 3: self.sd[1]["val"][3]}

    def outputs(self):
        en, val = self.force_en, self.force_val
        return {"force_en": en, "force_val": val, "busy": self.busy, "calerr": self.calerr,
                "dout": self.dout}

    def negedge(self, h, l):
        self.n = {k: decision(h[k], l[k]) for k in (2, 4, 6)}
        self.fen2 = self.sd[0]["en"][2]
        self.fval2 = self.sd[0]["val"][2]

    def posedge(self, cal, speed, h, l, flash):
        """h, l: {k: 0/1}; flash: (fl2, fl1, fl0)."""
        # aligned sample, applied decisions
        sd4 = self.sd[4]
        raw = {1: self.chain[1][2], 2: self.chain[2][2], 3: self.chain[3][1],
               4: self.chain[4][1], 5: self.chain[5][0], 6: self.chain[6][0]}
        applied = [int(sd4["val"][k]) if k <= 3 and sd4["en"][k] else raw[k] for k in range(1, 7)]
        new_av = (tuple(applied), self.pf)

        # correction
        set_now = working(*self.sets[self.speed_sync])
        x = x_code(*self.av, set_now)
        new_dout = dout(x)

        # alignment chains
        for k, src in ((1, self.p[1]), (2, self.n[2]), (3, self.p[3]), (4, self.n[4]),
                       (5, self.p[5]), (6, self.n[6])):
            self.chain[k] = [src] + self.chain[k][:2]
        self.p = {k: decision(h[k], l[k]) for k in (1, 3, 5)}
        self.pf = sum(flash)

        self.sequence(cal, speed)

        self.sd = [self.sd[0]] + self.sd[:4] if self._sd0_next is None else \
            [self._sd0_next] + self.sd[:4]
        self.ad = sd4
        self.av = new_av
        self.dout = new_dout

    def sequence(self, cal, speed):
        cal_sync, speed_sync = self.cal_sync, self.speed_sync
        self.cal_meta, self.cal_sync = cal, self.cal_meta
        self.speed_meta, self.speed_sync = speed, self.speed_meta
        self._sd0_next = None
        if not cal_sync and self.state != IDLE:
            self.state = IDLE
            self.armed = True
            self.busy = False
            self._sd0_next = NONE
            return
        if not cal_sync:
            self.armed = True
        state = self.state
        ad, av = self.ad, self.av
        if state in (CAPTURE, FLUSH) and ad["cal"]:
            stage = ad["stage"]
            if ad["kind"] == S.PLUS:
                self.plus = av
            if ad["kind"] == S.TIMES2 and keep_pair(self.plus, av, stage):
                self.usable[stage] += 1
                if len(self.kept[stage]) < S.KEEP[stage]:
                    self.kept[stage].append((self.plus, av))
            if ad["last"]:
                self.state = CHECK
        if state == IDLE:
            level, kind = self.level, self.kind
            self.level = self.kind = 0
            self._sd0_next = NONE
            if cal_sync and self.armed:
                self.state = CAPTURE
                self.armed = False
                self.busy = True
                self.calerr = False
                self.cal_speed = speed_sync
                self.kept = {1: [], 2: [], 3: []}
                self.usable = {1: 0, 2: 0, 3: 0}
                self._sd0_next = describe(0, S.GUARD)
                self.kind = S.PLUS
        elif state == CAPTURE:
            self._sd0_next = describe(self.level, self.kind)
            if self.level == len(S.LEVELS) - 1 and self.kind == S.TIMES2:
                self.state = FLUSH
            if self.kind == S.TIMES2:
                self.kind = S.GUARD
                self.level += 1
            else:
                self.kind += 1
        elif state == FLUSH:
            self._sd0_next = NONE
        elif state == CHECK:
            if any(len(self.kept[k]) < S.KEEP[k] for k in (1, 2, 3)):
                self.calerr = True
                self.busy = False
                self.state = IDLE
            else:
                self.state = ENGINE
                self.ustage = 3
                self.updates = 0
                self.wk = working(NOMINAL18[1], NOMINAL18[2], NOMINAL18[3])
        elif state == ENGINE:
            if self.updates == S.UPDATES:
                self.updates = 0
                if self.ustage == 3:
                    self.ustage = 2
                    self.wk[2] = 2 * self.wk[3]
                elif self.ustage == 2:
                    self.ustage = 1
                    self.wk[1] = 2 * self.wk[2]
                else:
                    self.sets[self.cal_speed] = (self.wk[1], self.wk[2], self.wk[3])
                    self.busy = False
                    self.state = IDLE
            else:
                pairs = self.kept[self.ustage]
                (dec_a, f_a), (dec_b, f_b) = pairs[self.updates % len(pairs)]
                e = xsum(dec_b, f_b, self.wk) - xsum(dec_a, f_a, self.wk)
                self.wk[self.ustage] += e
                self.updates += 1
