"""Loop gain of the three-stage RNMC amplifier with a voltage follower in the inner loop.

The form is that of Mita, Palumbo and Pennisi, "Design Guidelines for Reversed Nested
Miller Compensation in Three-Stage Amplifiers" (IEEE Transactions on Circuits and Systems
II, 2003), section on the follower that removes the right-half-plane zero: a dominant pole,
a second and third pole, a left-half-plane zero from the follower and a right-half-plane
zero far above.
"""

import cmath
import math
from dataclasses import dataclass


@dataclass
class Stages:
    gm1: float   # S, input pair into v1
    go1: float   # S, at v1
    gm2: float   # S, v1 into v2
    go2: float   # S, at v2
    gm3: float   # S, v2 into vout through the mirror
    go3: float   # S, at vout
    gof: float   # S, at the follower's output vf, 1/rv
    cc1: float   # F
    cc2: float   # F
    cload: float # F


class Loop:
    def __init__(self, stages):
        s = stages
        self.stages = s
        ro1, ro2, ro3 = 1 / s.go1, 1 / s.go2, 1 / s.go3
        rv = 1 / s.gof
        self.gamma = s.gm3 * rv

        # dc gain and dominant pole
        self.a0 = s.gm1 * ro1 * s.gm2 * ro2 * s.gm3 * ro3
        self.wp1 = 1 / (ro1 * s.gm2 * ro2 * s.gm3 * ro3 * s.cc1)

        # second and third pole. Stage2's finite gain lets v1 move with v2, so the inner
        # capacitor acts as cc2 + (cc1 + cc2)/a2; the cc1 cc2 term is the follower's share.
        self.a2 = s.gm2 * ro2
        self.inner = s.cc2 + (s.cc1 + s.cc2) / self.a2
        split = self.inner * s.cload + s.cc1 * s.cc2 * (1 + self.gamma + 1 / self.a2)
        self.wp2 = s.gm3 * s.cc1 / split
        self.wp3 = self.a2 * split / (s.cc1 * s.cc2 * s.cload * rv)

        # follower zero, left half-plane, and the feedforward zero through cc1, right half-plane
        self.wz1 = 1 / (rv * s.cc2)
        self.wz2 = s.gm2 * s.gm3 * ro2 / s.cc1

    def gain(self, frequency):
        s = 2j * math.pi * frequency
        numerator = (1 + s / self.wz1) * (1 - s / self.wz2)
        denominator = (1 + s / self.wp1) * (1 + s / self.wp2) * (1 + s / self.wp3)
        return self.a0 * numerator / denominator

    def gain_db(self):
        return 20 * math.log10(self.a0)

    def unity_frequency(self, low=1.0, high=1e10):
        """Frequency where |gain| first falls through 1, by bisection in log frequency."""
        if abs(self.gain(low)) <= 1:
            raise ValueError("the loop gain is below unity at the lowest frequency")
        if abs(self.gain(high)) >= 1:
            raise ValueError("the loop gain is above unity at the highest frequency")
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.gain(middle)) > 1:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def phase_margin(self):
        """180 degrees plus the loop's phase at the unity crossing, unwrapped from DC."""
        frequency = self.unity_frequency()
        phase = math.degrees(
            -math.atan(frequency * 2 * math.pi / self.wp1)
            - math.atan(frequency * 2 * math.pi / self.wp2)
            - math.atan(frequency * 2 * math.pi / self.wp3)
            + math.atan(frequency * 2 * math.pi / self.wz1)
            - math.atan(frequency * 2 * math.pi / self.wz2))
        return 180 + phase
