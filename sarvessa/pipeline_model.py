"""Behavioural 1.5-bit pipeline that answers the logic's forcing, as stimulus for the logic benches."""

from .schedule import VREF


class Pipeline:
    def __init__(self, gains=(2.0,) * 6, offset=0.0, high_offsets=(0.0,) * 6,
                 low_offsets=(0.0,) * 6, flash_offsets=(0.0, 0.0, 0.0)):
        self.gains = dict(zip(range(1, 7), gains))
        self.offset = offset
        self.high_offsets = dict(zip(range(1, 7), high_offsets))
        self.low_offsets = dict(zip(range(1, 7), low_offsets))
        self.flash_offsets = flash_offsets

    def stage(self, k, vin, force_en=False, force_val=False):
        """(h, l, applied d, residue) of stage k."""
        if k == 1:
            vin = vin + self.offset
        h = int(vin > VREF / 4 + self.high_offsets[k])
        l = int(vin < -VREF / 4 + self.low_offsets[k])
        d = int(force_val) if force_en else (1 if h else (-1 if l else 0))
        return h, l, d, self.gains[k] * (vin - d * VREF / 2)

    def flash(self, vin):
        """(fl2, fl1, fl0) from comparators at +Vref/2, 0, -Vref/2."""
        return tuple(int(vin > t + o) for t, o in zip((VREF / 2, 0.0, -VREF / 2),
                                                      self.flash_offsets))
