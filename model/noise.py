"""Input noise of the buffer from each stage's .noise spectrum.

A stage's noise, referred to its own input, is referred on to the buffer's input through
the admittance of the node before it over that node's driving transconductance, since the
loop holds the output and the driving stage must supply the current that cancels it.
Stage3's noise has a second path. The follower senses v2, which the loop moves to cancel
that noise, and drives the change through cc2 into v1, where stage1 must supply it too.
"""

import math

BOLTZMANN = 1.380649e-23


def interpolate(frequencies, values, at):
    """Log-log interpolation in a swept spectrum."""
    if not frequencies[0] <= at <= frequencies[-1]:
        raise ValueError(f"{at:g} Hz lies outside the spectrum")
    for k in range(1, len(frequencies)):
        if frequencies[k] >= at:
            left, right = frequencies[k - 1], frequencies[k]
            share = math.log(at / left) / math.log(right / left) if right > left else 0.0
            return math.exp(math.log(values[k - 1]) + share * math.log(values[k] / values[k - 1]))
    return values[-1]


def input_density(frequency, fitted, rsource, temperature_c):
    """Input-referred noise density in V/rtHz of the closed-loop follower."""
    s = fitted.stages
    omega = 2 * math.pi * frequency
    node1 = complex(s.go1, omega * (fitted.c1 + s.cc1 + s.cc2))
    node2 = complex(s.go2, omega * fitted.c2)
    follower = 1j * omega * s.cc2 * s.gof / complex(s.gof, omega * s.cc2)
    stage1, stage2, stage3 = (interpolate(*fitted.noise[k], frequency) for k in (1, 2, 3))

    power = stage1 ** 2
    power += (stage2 * abs(node1) / s.gm1) ** 2
    power += (stage3 * abs(node1 * node2 / (s.gm1 * s.gm2) + follower / s.gm1)) ** 2
    power += 4 * BOLTZMANN * (temperature_c + 273.15) * rsource
    return math.sqrt(power)
