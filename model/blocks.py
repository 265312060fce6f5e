"""Block runs that give the model its parameters at one corner.

Every block is simulated on its own from the schematic leaves, with its input and output
nodes held by sources at the voltages that the closed-loop buffer settles to. The held
currents are read through current-controlled sources, which add no noise of their own.
With ab = 1 stage3 is run with the class-AB drive on its load's gate, so gm3 is the sum of
both output devices' transconductance, and cc1 includes Cc1b. Noise is run at ab = 0 only.
"""

import math
import os
from dataclasses import dataclass

from model import spice

DECK = """hoylen model: block runs
.include {header}
.include {netlist}
.param cload={cload} vref={vref} ab={ab}

vsupply vdd 0 {{vdd}}
vhi hi 0 {{vdd}}
vab ab 0 {{ab*vdd}}
vrefsrc vref 0 {{vref}}

* bias point: the closed-loop buffer from the schematic leaves, code 100000
xbias vdd 0 0 vbn vbp hoylen_bias
xinswitch vdd 0 vref vout inn 0 hoylen_inswitch
xstage1 vdd 0 0 0 vref inn v1 d1 vbp hoylen_stage1
xstage2 vdd 0 0 v1 v2 vbp hoylen_stage2
xstage3 vdd 0 0 ab 0 v2 vout vf vfrep lg vbn vbp hoylen_stage3
xabdrive vdd 0 ab hi 0 v2 lg vbn hoylen_abdrive
xcomp vdd 0 0 ab v1 vout vf 0 vbp hoylen_comp
xtrimdac vdd 0 0 0 vbp hi 0 0 0 0 0 v1 d1 hoylen_trimdac
xreplica vdd 0 0 v2 vrep vfrep vbn hoylen_replica
xdecide vdd 0 vrep vref 0 vbn cmp hoylen_decide
cload vout 0 {{cload}}

* stage1 with the trim dac at mid code
xbias1 vdd 0 0 vbn1 vbp1 hoylen_bias
xblock1 vdd 0 0 0 in1 vref v1a d1a vbp1 hoylen_stage1
xdac1 vdd 0 0 0 vbp1 hi 0 0 0 0 0 v1a d1a hoylen_trimdac
vin1 in1 0 dc {{vref}} ac 1
vhold1 v1a 0 dc 0.4 ac 0
hsense1 sense1 0 vhold1 1

* stage2
xbias2 vdd 0 0 vbn2 vbp2 hoylen_bias
xblock2 vdd 0 0 v1b v2b vbp2 hoylen_stage2
vin2 v1b 0 dc 0.4 ac 1
vhold2 v2b 0 dc 0.6 ac 0
hsense2 sense2 0 vhold2 1

* stage3 with its follower and the class-ab drive
xbias3 vdd 0 0 vbn3 vbp3 hoylen_bias
xblock3 vdd 0 0 ab 0 v2c voutc vfc vfrep3 lg3 vbn3 vbp3 hoylen_stage3
xdrive3 vdd 0 ab hi 0 v2c lg3 vbn3 hoylen_abdrive
vin3 v2c 0 dc 0.6 ac 1
vhold3 voutc 0 dc 0.3 ac 0
hsense3 sense3 0 vhold3 1
vholdf vfc 0 dc 0.2 ac 0

* miller capacitors with their switches closed
xbias4 vdd 0 0 vbn4 vbp4 hoylen_bias
xblock4 vdd 0 0 ab v1d voutd vfd 0 vbp4 hoylen_comp
vhold4 v1d 0 dc 0.4
vdrive4 voutd 0 dc 0.3 ac 1
vdrivef vfd 0 dc 0.2 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set strict_errorhandling

* bias point, then every block held at it
op
let level = v(v1)
set v1_level = "$&level"
let level = v(v2)
set v2_level = "$&level"
let level = v(vf)
set vf_level = "$&level"
let level = v(vout)
set vout_level = "$&level"
let level = v(d1)
set d1_level = "$&level"
alter vhold1 dc = $v1_level
alter vin2 dc = $v1_level
alter vhold2 dc = $v2_level
alter vin3 dc = $v2_level
alter vhold3 dc = $vout_level
alter vholdf dc = $vf_level
alter vhold4 dc = $v1_level
alter vdrive4 dc = $vout_level
alter vdrivef dc = $vf_level
op
echo "v1_v = $v1_level"
echo "v2_v = $v2_level"
echo "vf_v = $vf_level"
echo "vout_v = $vout_level"
echo "d1_v = $d1_level"
let stage1_ua = i(vhold1)*1e6
let stage2_ua = i(vhold2)*1e6
let stage3_ua = i(vhold3)*1e6
let supply_ua = -i(vsupply)*1e6
echo "held1_ua = $&stage1_ua"
echo "held2_ua = $&stage2_ua"
echo "held3_ua = $&stage3_ua"
let output_ua = @n.xblock3.xout.nsg13_lv_nmos[ids]*1e6
echo "quiescent_ua = $&output_ua"

* forward: each input driven, outputs held; cc1 driven from the vout side
ac dec 10 1 1g
let g1r = real(i(vhold1))
let g1i = imag(i(vhold1))
let g2r = real(i(vhold2))
let g2i = imag(i(vhold2))
let g3r = real(i(vhold3))
let g3i = imag(i(vhold3))
let y2r = real(i(vin2))
let y2i = imag(i(vin2))
let y3r = real(i(vin3))
let y3i = imag(i(vin3))
let c1r = real(i(vhold4))
let c1i = imag(i(vhold4))
wrdata forward.txt g1r g1i g2r g2i g3r g3i y2r y2i y3r y3i c1r c1i

* backward: outputs driven, inputs held; cc2 driven from the follower side
alter @vin1[acmag] = 0
alter @vin2[acmag] = 0
alter @vin3[acmag] = 0
alter @vhold1[acmag] = 1
alter @vhold2[acmag] = 1
alter @vhold3[acmag] = 1
alter @vholdf[acmag] = 1
alter @vdrive4[acmag] = 0
alter @vdrivef[acmag] = 1
ac dec 10 1 1g
let o1r = real(i(vhold1))
let o1i = imag(i(vhold1))
let o2r = real(i(vhold2))
let o2i = imag(i(vhold2))
let o3r = real(i(vhold3))
let o3i = imag(i(vhold3))
let ofr = real(i(vholdf))
let ofi = imag(i(vholdf))
let c2r = real(i(vhold4))
let c2i = imag(i(vhold4))
wrdata backward.txt o1r o1i o2r o2i o3r o3i ofr ofi c2r c2i

{noise}.endc
.end
"""

NOISE = """* each stage's noise, referred to its own input
alter @vin1[acmag] = 1
alter @vin2[acmag] = 1
alter @vin3[acmag] = 1
alter @vhold1[acmag] = 0
alter @vhold2[acmag] = 0
alter @vhold3[acmag] = 0
alter @vholdf[acmag] = 0
alter @vdrivef[acmag] = 0
noise v(sense1) vin1 dec 10 1 10meg
setplot previous
wrdata noise1.txt inoise_spectrum
noise v(sense2) vin2 dec 10 1 10meg
setplot previous
wrdata noise2.txt inoise_spectrum
noise v(sense3) vin3 dec 10 1 10meg
setplot previous
wrdata noise3.txt inoise_spectrum
"""

BIAS_NAMES = ["v1_v", "d1_v", "v2_v", "vf_v", "vout_v", "held1_ua", "held2_ua", "held3_ua", "quiescent_ua"]


@dataclass
class Blocks:
    stages: object      # rnmc.Stages
    c1: float           # F at v1, without the Miller capacitors
    c2: float           # F at v2, without the Miller capacitors
    mirror_pole: float  # Hz, where stage3's transconductance is 3 dB down
    bias: dict          # closed-loop node voltages and the currents left in the held nodes
    noise: dict         # stage number: (frequencies, V/rtHz at that stage's input)


def complex_column(table, name):
    return [complex(re, im) for re, im in zip(table[name + "r"], table[name + "i"])]


def at_frequency(table, values, frequency):
    """Value at the first swept point at or above frequency."""
    for point, value in zip(table["frequency"], values):
        if point >= frequency * (1 - 1e-9):
            return value, point
    raise spice.SimulationError(f"the sweep stops below {frequency:g} Hz")


def extract(folder, header, netlist, cload, vref, ab=0):
    from model import rnmc

    deck = DECK.format(header=header, netlist=netlist, cload=cload, vref=vref, ab=ab,
                       noise="" if ab else NOISE)
    log = spice.run(deck, folder, "blocks")
    bias = spice.read_values(log, BIAS_NAMES)
    forward = spice.read_table(f"{folder}/forward.txt")
    backward = spice.read_table(f"{folder}/backward.txt")

    # transconductances and output conductances at the lowest frequency
    g1, g2, g3 = (complex_column(forward, name) for name in ("g1", "g2", "g3"))
    o1, o2, o3, of = (complex_column(backward, name) for name in ("o1", "o2", "o3", "of"))
    if forward["frequency"][0] > 10:
        raise spice.SimulationError("the sweep starts above 10 Hz")

    # capacitances at 100 kHz, where every switch and conductance is small beside them
    probe = 100e3
    omega = 2 * math.pi * at_frequency(forward, forward["frequency"], probe)[1]
    capacitance = lambda table, name: abs(at_frequency(table, complex_column(table, name), probe)[0].imag) / omega
    cc1 = capacitance(forward, "c1")
    cc2 = capacitance(backward, "c2")
    c1 = capacitance(backward, "o1") + capacitance(forward, "y2")
    c2 = capacitance(backward, "o2") + capacitance(forward, "y3")

    stages = rnmc.Stages(
        gm1=abs(g1[0]), go1=abs(o1[0]), gm2=abs(g2[0]), go2=abs(o2[0]),
        gm3=abs(g3[0]), go3=abs(o3[0]), gof=abs(of[0]), cc1=cc1, cc2=cc2, cload=cload_farads(cload))

    # stage3's own roll-off, from its mirror node
    mirror_pole = crossing(forward["frequency"], [abs(value) for value in g3], abs(g3[0]) / math.sqrt(2))

    noise = {}
    for stage in () if ab else (1, 2, 3):
        table = spice.read_table(f"{folder}/noise{stage}.txt")
        noise[stage] = (table["frequency"], table["inoise_spectrum"])
    return Blocks(stages, c1, c2, mirror_pole, bias, noise)


def cload_farads(text):
    units = {"p": 1e-12, "n": 1e-9, "f": 1e-15, "u": 1e-6}
    text = str(text).strip().lower()
    if text and text[-1] in units:
        return float(text[:-1]) * units[text[-1]]
    return float(text)


def crossing(frequencies, magnitudes, level):
    """First frequency where a falling magnitude passes level, interpolated in log-log."""
    for k in range(1, len(frequencies)):
        if magnitudes[k - 1] >= level > magnitudes[k]:
            share = math.log(magnitudes[k - 1] / level) / math.log(magnitudes[k - 1] / magnitudes[k])
            return frequencies[k - 1] * (frequencies[k] / frequencies[k - 1]) ** share
    raise spice.SimulationError(f"the magnitude never falls through {level:g} within the sweep")
