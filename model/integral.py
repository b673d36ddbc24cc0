"""Python copy of the controller's integral path, bit for bit as rtl/integral_path.sv and rtl/delta_sigma.sv."""

INTEGER = 10
FRACTION = 12
GEAR_SHIFT = 6
RUN_LIMIT = 32
REVERSALS = 6
K_TRACK = {6: 32, 7: 37, 8: 43, 9: 48, 10: 53, 11: 59, 12: 64}
WIDTH = INTEGER + FRACTION
FULL = (1 << WIDTH) - 1
FRACTION_MASK = (1 << FRACTION) - 1
TOP_CODE = (1 << INTEGER) - 1


class IntegralPath:
    """Accumulator, gears, dither and the two-flop synchroniser on early, one call a rising edge."""

    def __init__(self, ratio, code, acquire=False, fraction=0):
        self.k_track = K_TRACK[ratio]
        self.accumulator = (code << FRACTION) | fraction
        self.acquire = acquire
        self.previous = 0
        self.primed = False
        self.streak = 0
        self.reversals = 0
        self.turn = 0
        self.residue = 0
        self.code = code
        self.stage = 0
        self.synced = 0

    def prime(self, early):
        """Fill the synchroniser as if early had been steady."""
        self.stage = self.synced = self.previous = early
        self.primed = True

    def clock(self, early, run=True):
        decision = self.synced
        self.synced = self.stage
        self.stage = early

        step = self.k_track << GEAR_SHIFT if self.acquire else self.k_track
        if decision:
            stepped = self.accumulator - step if self.accumulator >= step else 0
        else:
            stepped = min(self.accumulator + step, FULL)
        reversal = run and self.primed and decision != self.previous
        settle = self.acquire and reversal and self.reversals == REVERSALS - 1
        if not run:
            following = self.accumulator
        elif settle:
            following = (self.accumulator + self.turn) >> 1
        else:
            following = stepped

        if not run:
            self.acquire = True
            self.primed = False
            self.streak = 0
            self.reversals = 0
        else:
            self.previous = decision
            self.primed = True
            if settle:
                self.acquire = False
            if reversal:
                self.streak = 0
                self.turn = self.accumulator
                self.reversals = min(self.reversals + 1, 7)
            elif self.streak == RUN_LIMIT - 1:
                self.reversals = 0
            else:
                self.streak += 1
        self.accumulator = following

        total = self.residue + (following & FRACTION_MASK)
        carry = total >> FRACTION
        self.residue = total & FRACTION_MASK
        whole = following >> FRACTION
        self.code = whole + 1 if carry and whole != TOP_CODE else whole
        return self.code

    @property
    def word(self):
        return self.accumulator >> FRACTION
