"""Block figures for the Python model, simulated at the corner and mismatch sample that signoff supplies."""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from modulator import coefficients, simlog
from modulator.measure import MeasurementError
from modulator.waves import read_table

PERIOD = 50e-9
VCM = 0.8
EDGE = 0.2e-9
SOURCE_OHMS = 50
THRESHOLDS = (-0.3, -0.1, 0.1, 0.3)

# loop-filter run
# at least one, since each fitted y needs the reset of the cycle before it
WARMUP_CYCLES = 1
# The operating point's bleeds hold each CMFB at its equilibrium only with matched capacitors. In a
# mismatch sample the common modes took eight cycles to come back at ss_cold, so the fit waits.
SAMPLE_WARMUP_CYCLES = 10
FIT_CYCLES = 16
# end of phase 1: x1 and x2 are held and the adder has settled for the comparators
HOLD_OFFSET = 24.5e-9
# The input steps once a cycle in the middle of phase 1, where the adder's input branch rests on vcm,
# so integrator 1 samples it at the end of phase 1 and the adder through phase 2, as in the loop.
# A step inside phase 2 leaves a kick that the adder's reset does not clear at ss_cold.
INPUT_EDGE = 12e-9
# end of phase 2, where the adder's outputs should be shorted together
RESET_OFFSET = 49.5e-9
# A reset residue that varies less than this is solver noise, and fitting it would only add a free
# coefficient. Its constant part is the adder offset's column, so only the variation is compared.
RESIDUE_FLOOR = 0.5e-3
# the selects change where the DWA's do, after the latch and before ph2dac
SELECT_EDGE = 27.5e-9
# The bench takes a little of x1 and x2 off the input, as a leak, so that integrator offsets do not
# walk the open-loop states out of range. The applied input, correction included, is what is fitted.
# With these gains the nominal loop's poles lie at a radius of 0.78.
CORRECTION_X1 = 0.5
CORRECTION_X2 = 0.1
# ideal states of the stimulus stay well inside the 0.7 V differential swing, which leaves room for offsets
STIMULUS_STATE_LIMIT = 0.3
STIMULUS_CANDIDATES = 256
# a held output further than this from vcm leaves the fit's linear range
SWING_LIMIT = 0.4

# nominal loop of the architecture, used only to make the stimulus
# (the quantizer is replaced by a choice of code that steers the states, see steered_loop)
STIMULUS_LOOP = {"dac": 0.2, "resonator": 0.013, "a1": 0.503, "a2": 0.208, "inverse_e": 0.5}

# comparator search
LEAD_CYCLES = 5
TRIP_STEP = 2e-3
TRIP_STEPS = 33
# q is valid from the SR latch, about 27 ns, until the next decision at 75 ns
DECISION_OFFSET = 45e-9

# noise
NOISE_START = 1e4
NOISE_STOP = 1e10
NOISE_POINTS = 20

LOOP_NODES = ["x1p", "x1n", "x2p", "x2n", "vp", "vn", "correction"]
CODE_NODES = [f"q{index + 1}" for index in range(4)]
ERROR_MARKERS = re.compile(r"(^|\W)(error|fatal|aborted|singular matrix|timestep too small)(\W|$)",
                           re.IGNORECASE)


def pwl(levels, edges, edge=EDGE):
    """PWL text for a level held from each edge on, starting at levels[0] at t = 0."""
    points = [(0.0, levels[0])]
    for time, level in zip(edges, levels[1:]):
        points.append((time, points[-1][1]))
        points.append((time + edge, level))
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


# stimulus

def steered_loop(u1, u0, rng):
    """Nominal loop filter whose code each cycle is the one that keeps the next states smallest.

    A quantizer in its place lets the open-loop states wander too far for a short run, and
    which units carry the code is drawn at random so that every unit is seen on its own.
    """
    loop = STIMULUS_LOOP
    x1 = x2 = 0.0
    states, selects = [], []
    for first, second in zip(u1, u0):
        y = loop["a1"] * x1 + loop["a2"] * x2 + loop["inverse_e"] * second
        following = x2 + x1
        def cost(code):
            next_x1 = x1 + first - loop["dac"] * (2 * code - 4) - loop["resonator"] * x2
            return next_x1 ** 2 + (following + next_x1) ** 2
        code = min(range(5), key=cost)
        units = -np.ones(4)
        units[rng.permutation(4)[:code]] = 1.0
        states.append((x1, x2, y))
        selects.append(units)
        x1, x2 = x1 + first - loop["dac"] * units.sum() - loop["resonator"] * x2, following
    return np.array(states), np.array(selects)


def stimulus(warmup=WARMUP_CYCLES, cycles=FIT_CYCLES):
    """Input and selects for the charge-transfer run.

    Candidates are drawn from fixed seeds, so every corner gets the same stimulus, and a mismatch
    sample the same after a longer warm-up.
    We keep the one whose integrator 1 coefficients would come out with the smallest relative
    error for a given residual, which is nearly always the resonator's.
    """
    scales = np.array([1.0, 1.0] + [STIMULUS_LOOP["dac"]] * 4 + [STIMULUS_LOOP["resonator"]])
    best = None
    for candidate in range(STIMULUS_CANDIDATES):
        rng = np.random.default_rng(1000 + candidate)
        tone = 0.1 * np.sin(2 * np.pi * np.arange(cycles) / cycles + rng.uniform(0, 2 * np.pi))
        wave = tone + rng.uniform(-0.3, 0.3, cycles)
        u1 = np.concatenate([np.zeros(warmup), wave])
        # the adder samples in phase 2 the level that integrator 1 sampled half a cycle before
        u0 = np.concatenate([[0.0], u1[:-1]])
        states, selects = steered_loop(u1, u0, rng)
        if np.abs(states).max() > STIMULUS_STATE_LIMIT:
            continue
        fitted = slice(warmup, warmup + cycles)
        matrix = int1_columns(states[fitted, 0], states[fitted, 1], u1[fitted], selects[fitted])
        if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
            continue
        spread = np.sqrt(np.diag(np.linalg.inv(matrix.T @ matrix)))[:scales.size] / scales
        if best is None or spread.max() < best[0]:
            best = (spread.max(), u1, u0, selects)
    if best is None:
        raise MeasurementError("no stimulus candidate keeps the ideal loop inside its swing")
    _, u1, u0, selects = best
    return {"u1": u1, "u0": u0, "selects": selects}


# decks

def _deck_head(title, header, netlist):
    return f"""* {title}
.include {header}
.include {netlist}
"""


def loop_deck(header, netlist, vdd, drive, netlist_text):
    """Integrator 1, integrator 2 and the adder with the real phases and drivers, open loop."""
    cycles = len(drive["u1"])
    edges = [cycle * PERIOD + INPUT_EDGE for cycle in range(cycles)]
    levels = [0.0] + list(drive["u1"])
    inputs = {
        "vinp": pwl([VCM + level / 2 for level in levels], edges),
        "vinn": pwl([VCM - level / 2 for level in levels], edges),
    }
    select_edges = [cycle * PERIOD + SELECT_EDGE for cycle in range(cycles)]
    selects = []
    for unit in range(4):
        high = [drive["selects"][0][unit] > 0] + [value > 0 for value in drive["selects"][:, unit]]
        selects.append(pwl([vdd if level else 0.0 for level in high], select_edges))
    sources = "\n".join(
        f"v{name} {name}_raw 0 {text}\nb{name} {name}_source {name}_raw v={sign}v(correction)/2\n"
        f"r{name} {name}_source {name} {SOURCE_OHMS}"
        for (name, text), sign in zip(inputs.items(), ("", "-")))
    # Off in the operating point, where the feedback let ff_cold settle with its common modes near
    # the rail.
    sources += (f"\nbcorrection correction 0 v=time > 0 ? -{CORRECTION_X1}*(v(x1p)-v(x1n))"
                f"-{CORRECTION_X2}*(v(x2p)-v(x2n)) : 0")
    sources += "\n" + "\n".join(
        f"vsel{unit} sel{unit}_source 0 {text}\nrsel{unit} sel{unit}_source sel{unit} {SOURCE_OHMS}"
        for unit, text in enumerate(selects))
    saved = " ".join(f"v({node})" for node in LOOP_NODES)
    stop = cycles * PERIOD
    servos = "\n".join(operating_point_servos(netlist_text))
    return _deck_head("loop filter charge transfer, open loop", header, netlist) + f"""
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clk_source clk 50
vvrefp vrefp_source 0 1.2
rvrefp vrefp_source vrefp 10
vvrefn vrefn_source 0 0.4
rvrefn vrefn_source vrefn 10
vvcm vcm_source 0 0.8
rvcm vcm_source vcm 10
vvcmi vcmi_source 0 0.3
rvcmi vcmi_source vcmi 10
iibias vdda ibias 10u
ribias vdda ibias 1meg

{sources}

xbias ibias nbias ncas pbias pcas vdda 0 bias
xclock clk ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db ph2dac latch vddd 0 clock_phases
xdrive sel0 sel1 sel2 sel3 ph2dac
+ dacp0 dacp1 dacp2 dacp3 dacpb0 dacpb1 dacpb2 dacpb3
+ dacn0 dacn1 dacn2 dacn3 dacnb0 dacnb1 dacnb2 dacnb3 vddd 0 dac_driver
xint1 vinp vinn x2p x2n
+ dacp0 dacp1 dacp2 dacp3 dacpb0 dacpb1 dacpb2 dacpb3
+ dacn0 dacn1 dacn2 dacn3 dacnb0 dacnb1 dacnb2 dacnb3
+ ph1 ph1b ph2 ph2b ph1d ph2d ph2db vrefp vrefn vcm vcmi x1p x1n
+ nbias ncas pbias pcas vdda 0 integrator1
xint2 x1p x1n ph1 ph1b ph2 ph2b ph1d ph2d ph2db vcm vcmi x2p x2n
+ nbias ncas pbias pcas vdda 0 integrator2
xadder x1p x1n x2p x2n vinp vinn ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db
+ vcm vcmi vp vn nbias ncas pbias pcas vdda 0 adder

* The four comparators' 0.4 pF couplings, lumped, with their gates reset in phase 2 as the
* comparators' own lvt switches do. The real quantizer in their place kicks the shared bias at the
* start, which takes the common modes out of range for several cycles at ss_cold, and it costs a
* fifth more a cycle.
xload vp vn ph2 ph2b vcm vdda 0 loadcaps
.subckt loadcaps vp vn ph2 ph2b vcm vdda vss
xcp vp gp sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcn vn gn sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xgp gp vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xgn gn vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xsnp gp ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xspp gp ph2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnn gn ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xspn gn ph2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends loadcaps

* Operating point only: the integrators have no DC path at their summing nodes and the SC CMFB
* none at its control node, so 1 Gohm bleeds give each its settled value. The summing nodes follow
* their own output's difference, which closes the differential loop at DC; without it a mismatch
* sample can start with an integrator at its rail. The bleeds' time constants are hundreds of
* microseconds, far beyond the run.
{servos}
.options klu bypass=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
tran 0.1n {stop:.6g} 0 1n
wrdata loop.txt {saved}
.endc
.end
"""


def cmfb_reference(subckts, stage):
    """Name of the CMFB's reference net inside a stage, drawn (flattened) or schematic."""
    body = subckts.get(stage)
    if not body:
        raise MeasurementError(f"the netlist has no subcircuit {stage}")
    nets = {field.lower() for fields in body for field in fields}
    if "xcmfb_ncmref" in nets:
        return "xcmfb_ncmref"
    if any(fields[0].lower() == "xcmfb" for fields in body):
        return "xcmfb.ncmref"
    raise MeasurementError(f"{stage} has no CMFB reference net")


def operating_point_servos(netlist_text):
    """Bleeds that hold each stage at the SC CMFB's own equilibrium in the operating point.

    The SC CMFB settles where the output common mode lies as far above vcm as its control net
    lies above its reference, so the servo sets that, and the banks start with their final charge.
    """
    subckts = coefficients.read_subckts(netlist_text)
    lines = []
    for instance, stage, (p, n) in (("xint1", "integrator1", ("x1p", "x1n")),
                                    ("xint2", "integrator2", ("x2p", "x2n")),
                                    ("xadder", "adder", ("vp", "vn"))):
        reference = f"{instance}.{cmfb_reference(subckts, stage)}"
        lines.append(f"b{instance}cm {instance}_cmset 0 v=v({reference})+(v({p})+v({n}))/2-v(vcm)")
        lines.append(f"r{instance}cm {instance}_cmset {instance}.cmfb 1g")
        if instance == "xadder":
            continue
        # a side's output feeds back to its own summing node through the integration capacitor
        for side, sign in (("p", "+"), ("n", "-")):
            lines.append(f"b{instance}s{side} {instance}_sum{side}set 0 v=v(vcmi){sign}(v({p})-v({n}))/2")
            lines.append(f"r{instance}s{side} {instance}_sum{side}set {instance}.sum{side} 1g")
    return lines


def quantizer_drive():
    """Per-cycle differential input of each comparator: lead-in below, then a rising ramp."""
    ramp = (np.arange(TRIP_STEPS) - (TRIP_STEPS - 1) / 2) * TRIP_STEP + TRIP_STEP / 4
    lows = ramp[0] - 0.1
    return [np.concatenate([np.full(LEAD_CYCLES, threshold + lows), threshold + ramp])
            for threshold in THRESHOLDS]


def quantizer_deck(header, netlist, vdd):
    """Ladder and four comparators as the quantizer wires them, each on its own adder-like input."""
    drives = quantizer_drive()
    lines = []
    taps = [("t1", "t4"), ("t2", "t3"), ("t3", "t2"), ("t4", "t1")]
    for index, (levels, (tp, tn)) in enumerate(zip(drives, taps)):
        # phase 1 window from 1.5 to 26.5 ns, as the adder amplifies; at vcm in phase 2
        points_p, points_n = [(0.0, VCM)], [(0.0, VCM)]
        for cycle, level in enumerate(levels):
            start = cycle * PERIOD
            for time, value in ((start + 1.5e-9, 0.0), (start + 2.5e-9, level),
                                (start + 26.5e-9, level), (start + 27.5e-9, 0.0)):
                points_p.append((time, VCM + value / 2))
                points_n.append((time, VCM - value / 2))
        for name, points in (("p", points_p), ("n", points_n)):
            text = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
            lines.append(f"vin{index + 1}{name} in{index + 1}{name}_source 0 pwl({text})")
            lines.append(f"rin{index + 1}{name} in{index + 1}{name}_source in{index + 1}{name} 3k")
        lines.append(f"xcomp{index + 1} in{index + 1}p in{index + 1}n {tp} {tn} ph2 ph2b latch "
                     f"q{index + 1} nbias pbias vdda vddd 0 comparator")
        lines.append(f"cq{index + 1} q{index + 1} 0 5f")
    stop = len(drives[0]) * PERIOD
    saved = " ".join(f"v({node})" for node in CODE_NODES)
    comparators = "\n".join(lines)
    return _deck_head("comparator trip points", header, netlist) + f"""
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvrefp vrefp_source 0 1.2
rvrefp vrefp_source vrefp 10
vvrefn vrefn_source 0 0.4
rvrefn vrefn_source vrefn 10
iibias vdda ibias 10u
ribias vdda ibias 1meg
xbias ibias nbias ncas pbias pcas vdda 0 bias

* phases as the quantizer bench drives them
vph2 ph2s 0 pulse(0 {vdd} 26.5n 0.2n 0.2n 23.3n 50n)
vph2b ph2bs 0 pulse({vdd} 0 26.5n 0.2n 0.2n 23.3n 50n)
vlatch latchs 0 pulse(0 {vdd} 25n 0.1n 0.1n 24.9n 50n)
rph2 ph2s ph2 200
rph2b ph2bs ph2b 200
rlatch latchs latch 200

xladder vrefp vrefn t1 t2 t3 t4 0 ladder
{comparators}

.options klu bypass=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
tran 0.1n {stop:.6g} 0 1n
wrdata quantizer.txt {saved}
.endc
.end
"""


def noise_deck(header, netlist, vdd):
    """OTA1 and integrator 2's OTA, each in its integration-phase loop with its own bias.

    The held variance is an estimate. ngspice has no periodic noise analysis and its devices are
    silent in a transient, so we integrate each OTA's own output noise in the integration phase,
    held at DC, from 10 kHz up, and take that as the variance frozen when the phase ends. Flicker
    noise below the band edge is counted as if it were white.
    """
    return _deck_head("OTA noise in the integration phase", header, netlist) + f"""
vvdda vdda 0 {vdd}
vvcmi vcmi_source 0 0.3
rvcmi vcmi_source vcmi 10
vvrefp vrefp_source 0 1.2
rvrefp vrefp_source vrefp 10
vvrefn vrefn_source 0 0.4
rvrefn vrefn_source vrefn 10

* integration phase held at DC
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0

* first integrator
vvcm1 vcm1_source 0 dc 0.8 ac 1
rvcm1 vcm1_source vcm1 10
ib1 vdda ibias1 10u
rib1 vdda ibias1 1meg
xbias1 ibias1 nbias1 ncas1 pbias1 pcas1 vdda 0 bias
xota1 sum1p sum1n x1n x1p cm1 nbias1 ncas1 pbias1 pcas1 vdda 0 ota1
xcmfb1 x1p x1n cm1 vcm1 pbias1 pcas1 ph1 ph1b ph2 ph2b vdda 0 cmfb
xci1p0 sum1p x1p sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xci1p1 sum1p x1p sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xci1p2 sum1p x1p sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xci1p3 sum1p x1p sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xci1n0 sum1n x1n sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xci1n1 sum1n x1n sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xci1n2 sum1n x1n sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xci1n3 sum1n x1n sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xs1p top1p ph2 sum1p 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1n top1n ph2 sum1n 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcu1p0 top1p bot1p0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcu1p1 top1p bot1p1 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcu1p2 top1p bot1p2 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcu1p3 top1p bot1p3 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcu1n0 top1n bot1n0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcu1n1 top1n bot1n1 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcu1n2 top1n bot1n2 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcu1n3 top1n bot1n3 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xd1p0 bot1p0 0 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1p1 bot1p1 0 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1p2 bot1p2 vdda vrefn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p3 bot1p3 vdda vrefn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n0 bot1n0 0 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1n1 bot1n1 0 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1n2 bot1n2 vdda vrefn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n3 bot1n3 vdda vrefn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr1p top1p botr1p sky130_fd_pr__cap_mim_m3_1 w=2.42 l=2.41
xcr1n top1n botr1n sky130_fd_pr__cap_mim_m3_1 w=2.42 l=2.41
xr1p botr1p ph2 vcm1 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr1n botr1n ph2 vcm1 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the next stages sample x1 in phase 1, so their switches are open here
xl1p x1p load1p ph1 vdda 0 switch_boot wmain=1
xl1n x1n load1n ph1 vdda 0 switch_boot wmain=1
xcl1p load1p vcm1 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcl1n load1n vcm1 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25

* second integrator
vvcm2 vcm2_source 0 dc 0.8 ac 1
rvcm2 vcm2_source vcm2 10
ib2 vdda ibias2 10u
rib2 vdda ibias2 1meg
xbias2 ibias2 nbias2 ncas2 pbias2 pcas2 vdda 0 bias
xota2 sum2p sum2n x2n x2p cm2 nbias2 ncas2 pbias2 pcas2 vdda 0 ota_integrator size=0.5
xcmfb2 x2p x2n cm2 vcm2 pbias2 pcas2 ph1 ph1b ph2 ph2b vdda 0 cmfb
xci2p sum2p x2p sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xci2n sum2n x2n sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xs2p top2p ph2 sum2p 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n top2n ph2 sum2n 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs2p top2p bot2p sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcs2n top2n bot2n sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xb2p bot2p ph2 vcm2 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb2n bot2n ph2 vcm2 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl2p x2p load2p ph1 vdda 0 switch_boot wmain=1
xl2n x2n load2n ph1 vdda 0 switch_boot wmain=1
xcl2p load2p vcm2 sky130_fd_pr__cap_mim_m3_1 w=6.44 l=6.44
xcl2n load2n vcm2 sky130_fd_pr__cap_mim_m3_1 w=6.44 l=6.44

* Operating point only: 1 Gohm bleeds stand in for the charge that the switching sets on the
* summing nodes and in the CMFB, as in the OTA loop benches. They sit far below the noise band.
rb1p sum1p vcmi 1g
rb1n sum1n vcmi 1g
bcm1 cmset1 0 v=v(nbias1)+(v(x1p)+v(x1n))/2-v(vcm1)
rbc1 cmset1 cm1 1g
rb2p sum2p vcmi 1g
rb2n sum2n vcmi 1g
bcm2 cmset2 0 v=v(nbias2)+(v(x2p)+v(x2n))/2-v(vcm2)
rbc2 cmset2 cm2 1g

.control
set num_threads=1
noise v(x1p,x1n) vvcm1 dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1
print all > noise_ota1.txt
noise v(x2p,x2n) vvcm2 dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1
print all > noise_ota2.txt
.endc
.end
"""


# runs

def start_ngspice(work, name, text):
    deck = work / f"{name}.sp"
    deck.write_text(text)
    log = open(work / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=work, stdout=log,
                               stderr=subprocess.STDOUT)
    return process, log


def finish_ngspice(work, name, process, log):
    code = process.wait()
    log.close()
    path = work / f"{name}.log"
    if code != 0:
        raise MeasurementError(f"ngspice exited with {code}, see {path}")
    check_log(path)
    return path.read_text(errors="replace")


def check_log(path):
    """Raise on a missing or empty log and on any error the simulator reported."""
    simlog.check_lines(path, ERROR_MARKERS.search)


# measurements

def held_samples(table, cycles, offset=HOLD_OFFSET):
    """Differential and common-mode samples of x1, x2 and the adder output once a cycle."""
    time = table["time"]
    instants = offset + PERIOD * np.arange(cycles)
    if instants[-1] > time[-1] or time[0] > instants[0]:
        raise MeasurementError(f"the record ends at {time[-1]:.4g} s, before cycle {cycles - 1}")
    def at(node):
        signal = table[f"v({node})"] if f"v({node})" in table else table[node]
        if not np.all(np.isfinite(signal)):
            raise MeasurementError(f"{node} holds a value that is not a number")
        return np.interp(instants, time, signal)
    values = {}
    for name, (p, n) in {"x1": ("x1p", "x1n"), "x2": ("x2p", "x2n"), "y": ("vp", "vn")}.items():
        high, low = at(p), at(n)
        values[name] = high - low
        values[f"{name}_swing"] = np.maximum(np.abs(high - VCM), np.abs(low - VCM))
    return values


def correction_at(table, cycles, offset):
    """The bench's input correction once a cycle, at offset into each cycle."""
    time = table["time"]
    instants = offset + PERIOD * np.arange(cycles)
    signal = table["v(correction)"]
    if not np.all(np.isfinite(signal)):
        raise MeasurementError("the input correction holds a value that is not a number")
    return np.interp(instants, time, signal)


def least_squares(columns, target, kept=None):
    """Coefficients of target against the columns, and the rms residual.

    Columns past the first kept ones are fitted but left out of the residual, which is then
    what the equation of the kept columns alone misses.
    """
    matrix = np.column_stack(columns)
    target = np.asarray(target, dtype=float)
    if matrix.shape[0] != target.size or matrix.shape[0] <= matrix.shape[1]:
        raise MeasurementError(f"{target.size} samples for {matrix.shape[1]} coefficients")
    if not (np.all(np.isfinite(matrix)) and np.all(np.isfinite(target))):
        raise MeasurementError("a fit sample is not a number")
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasurementError("the stimulus does not excite every coefficient")
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    kept = matrix.shape[1] if kept is None else kept
    residual = target - matrix[:, :kept] @ solution[:kept]
    return solution, float(np.sqrt(np.mean(residual ** 2)))


def int1_columns(x1, x2, u1, selects):
    """Regressors of integrator 1's equation, one row for each step from cycle n to n + 1.

    The input couples into integrator 1's held output while the next sample is taken, so
    x1[n + 1] as read in phase 1 holds a small share of u1[n + 1]. That share is the last
    column, fitted so that it does not bias the coefficients of the loop equation.
    """
    now, later = slice(0, -1), slice(1, None)
    return np.column_stack([x1[now], u1[now], *(-selects[now, unit] for unit in range(4)),
                            -x2[now], np.ones(x1.size - 1), u1[later]])


def fit_loop(x1, x2, y, u1, u0, selects, residue):
    """The three loop equations from samples of consecutive cycles.

    residue[n] is the adder's output difference at the end of the phase 2 before y[n]. Where
    the reset leaves one, y[n] carries it, so it is fitted as an extra term like integrator 1's
    feedthrough. Each rms residual is what the loop equation alone leaves, extra terms included.
    """
    x1, x2, y, residue = (np.asarray(value, dtype=float) for value in (x1, x2, y, residue))
    u1, u0, selects = np.asarray(u1, dtype=float), np.asarray(u0, dtype=float), np.asarray(selects)
    if not (x2.size == y.size == u1.size == u0.size == selects.shape[0] == residue.size == x1.size):
        raise MeasurementError("the fit samples differ in length")
    now, later = slice(0, -1), slice(1, None)
    ones = np.ones(x1.size - 1)
    matrix = int1_columns(x1, x2, u1, selects)
    first, first_rms = least_squares(list(matrix.T), x1[later], kept=8)
    _, extended_rms = least_squares(list(matrix.T), x1[later])
    # one standard error of the resonator gain, from the residual of the whole fit
    freedom = matrix.shape[0] - matrix.shape[1]
    spread = extended_rms * math.sqrt(matrix.shape[0] / max(freedom, 1)) * math.sqrt(
        np.linalg.inv(matrix.T @ matrix)[6, 6])
    second, second_rms = least_squares([x2[now], x1[now], ones], x2[later])
    adder_columns = [x1, x2, u0, np.ones(x1.size)]
    if np.std(residue) > RESIDUE_FLOOR:
        adder_columns.append(residue)
    adder, adder_rms = least_squares(adder_columns, y, kept=4)
    return {
        "int1": {"pole": first[0], "input_gain": first[1], "dac_gains": list(first[2:6]),
                 "resonator_gain": first[6], "offset_v": first[7]},
        "int2": {"pole": second[0], "gain": second[1], "offset_v": second[2]},
        "adder": {"x1_gain": adder[0], "x2_gain": adder[1], "input_gain": adder[2],
                  "offset_v": adder[3]},
        "fit": {"int1_rms_residual_v": first_rms, "int2_rms_residual_v": second_rms,
                "adder_rms_residual_v": adder_rms, "cycles": int(x1.size)},
        "int1_feedthrough": first[8],
        "int1_resonator_error": spread,
        "adder_memory": adder[4] if adder.size > 4 else 0.0,
    }


def trip_point(levels, decisions):
    """Input at which a comparator's decision first turns high on a rising ramp.

    Exactly one change is allowed, and the trip must lie inside the ramp.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if levels.size < 2 or levels.shape != decisions.shape or np.any(np.diff(levels) <= 0):
        raise MeasurementError("the ramp must rise and match its decisions")
    changes = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if decisions[0]:
        raise MeasurementError(f"the comparator is high at {levels[0]:.4g} V, below its window")
    if changes.size == 0:
        raise MeasurementError(f"the comparator is still low at {levels[-1]:.4g} V, above its window")
    if changes.size > 1:
        raise MeasurementError(f"the comparator changed {changes.size} times on a rising ramp")
    step = changes[0]
    return float((levels[step] + levels[step + 1]) / 2)


def quantizer_thresholds(table, vdd):
    time = table["time"]
    drives = quantizer_drive()
    instants = DECISION_OFFSET + PERIOD * np.arange(len(drives[0]))
    if instants[-1] > time[-1]:
        raise MeasurementError("the comparator record ends before the last decision")
    thresholds = []
    for index, levels in enumerate(drives):
        output = table[f"v(q{index + 1})"]
        if not np.all(np.isfinite(output)):
            raise MeasurementError(f"q{index + 1} holds a value that is not a number")
        decisions = np.interp(instants, time, output) > vdd / 2
        thresholds.append(trip_point(levels[LEAD_CYCLES:], decisions[LEAD_CYCLES:]))
    if np.any(np.diff(thresholds) <= 0):
        raise MeasurementError(f"the trip points do not ascend: {thresholds}")
    return thresholds


def _device_totals(names):
    """Names that are whole devices, not the parts (thermal, flicker, id, rd) listed under them."""
    totals = []
    for name in names:
        cuts = [index for index, letter in enumerate(name) if letter in "._"]
        if not any(name[:index] in names for index in cuts):
            totals.append(name)
    return totals


def noise_variance(path, instance):
    """Integrated output noise, squared, of the devices under one instance.

    ngspice prints each device's integrated output noise in volts rms, so the squares add.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasurementError(f"{path}: cannot read {line.strip()!r}")
        name = match.group(1).lower()
        if re.match(r"onoise_total[._]", name):
            try:
                values[name[len("onoise_total_"):]] = float(match.group(2))
            except ValueError as error:
                raise MeasurementError(f"{path}: {line.strip()}") from error
    own = sorted(name for name in _device_totals(set(values)) if f".{instance}." in f".{name}")
    if not own:
        raise MeasurementError(f"{path}: no noise of {instance}")
    squares = [values[name] ** 2 for name in own]
    if not all(math.isfinite(square) for square in squares):
        raise MeasurementError(f"{path}: a noise figure of {instance} is not a number")
    # The loop is chaotic, so a sum in set order, which changes from run to run, moved the SNDR by
    # 0.4 dB through its last bit. The sorted, exactly rounded sum repeats.
    return float(math.fsum(squares))


def capacitances(text):
    """Sampling capacitances of one side, the mean of the two sides, in farads."""
    subckts = coefficients.read_subckts(text)
    try:
        first, second = subckts["integrator1"], subckts["integrator2"]
    except KeyError as error:
        raise MeasurementError(f"the netlist has no subcircuit {error}") from error
    if first is None or second is None:
        raise MeasurementError("the netlist defines an integrator twice, differently")
    def mean(body, pairs):
        values = [sum(coefficients.branch(body, *pair) for pair in side) for side in pairs]
        if min(values) <= 0:
            raise MeasurementError(f"no capacitor between {pairs[0][0]}")
        return float(np.mean(values))
    units = [[(f"top{side}", f"bot{side}{unit}") for unit in range(4)] for side in "pn"]
    return {
        "int1_sampling_f": mean(first, units),
        "int2_sampling_f": mean(second, [[("topp", "botp")], [("topn", "botn")]]),
        "resonator_f": mean(first, [[("topp", "botrp")], [("topn", "botrn")]]),
    }


# whole characterisation

def _finite(value, where):
    if isinstance(value, dict):
        for key, item in value.items():
            _finite(item, f"{where}.{key}")
    elif isinstance(value, list):
        for index, item in enumerate(value):
            _finite(item, f"{where}[{index}]")
    elif isinstance(value, (int, float)) and not isinstance(value, bool):
        if not math.isfinite(value):
            raise MeasurementError(f"{where} is not finite")


def characterise(work, header, netlist, corner, vdd, temperature_c, seed):
    """Block figures at one corner and sample, also written to work/blocks.json."""
    return characterise_with_checks(work, header, netlist, corner, vdd, temperature_c, seed)[0]


def characterise_with_checks(work, header, netlist, corner, vdd, temperature_c, seed,
                             out_of_range_ok=False):
    """The block figures, and the figures that only show how far to trust them.

    A run whose outputs leave the linear range raises, unless out_of_range_ok is set: then it is
    fitted all the same, and checks["swing_v"] tells the caller that the fit is not to be trusted.
    """
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    netlist_text = Path(netlist).read_text()
    warmup = WARMUP_CYCLES if seed < 0 else SAMPLE_WARMUP_CYCLES
    drive = stimulus(warmup=warmup)
    cycles = len(drive["u1"])

    # The long loop-filter run goes first and the short ones follow it on a second core.
    loop = start_ngspice(work, "model_loop", loop_deck(header, netlist, vdd, drive, netlist_text))
    try:
        short = start_ngspice(work, "model_quantizer", quantizer_deck(header, netlist, vdd))
        finish_ngspice(work, "model_quantizer", *short)
        short = start_ngspice(work, "model_noise", noise_deck(header, netlist, vdd))
        finish_ngspice(work, "model_noise", *short)
    except BaseException:
        loop[0].kill()
        loop[0].wait()
        raise
    finish_ngspice(work, "model_loop", *loop)

    table = read_table(work / "loop.txt", ["time"] + [f"v({node})" for node in LOOP_NODES])
    samples = held_samples(table, cycles)
    kept = slice(warmup, cycles)
    # the reset before y[n] ends in cycle n - 1, so the first cycle is never fitted
    residue = held_samples(table, cycles, RESET_OFFSET)["y"][kept.start - 1:cycles - 1]
    swing = max(float(samples[f"{name}_swing"][kept].max()) for name in ("x1", "x2", "y"))
    if swing > SWING_LIMIT and not out_of_range_ok:
        raise MeasurementError(f"an OTA output went {swing:.3f} V from vcm, outside the linear range")
    # Integrator 1 takes the input at the end of phase 1 and the adder at the end of the phase 2
    # before, and the correction moves while the integrators settle in phase 2.
    applied_u1 = drive["u1"] + correction_at(table, cycles, HOLD_OFFSET)
    applied_u0 = drive["u0"] + np.concatenate(
        [correction_at(table, 1, 0.0), correction_at(table, cycles - 1, RESET_OFFSET)])
    loop_figures = fit_loop(samples["x1"][kept], samples["x2"][kept], samples["y"][kept],
                            applied_u1[kept], applied_u0[kept], drive["selects"][kept], residue)

    thresholds = quantizer_thresholds(
        read_table(work / "quantizer.txt", ["time"] + [f"v({node})" for node in CODE_NODES]), vdd)

    figures = {
        "corner": corner,
        "temperature_c": float(temperature_c),
        "vdd": float(vdd),
        "seed": int(seed),
        **{name: loop_figures[name] for name in ("int1", "int2", "adder")},
        "quantizer": {"thresholds_v": thresholds},
        "noise": {
            **capacitances(netlist_text),
            "ota1_output_v2": noise_variance(work / "noise_ota1.txt", "xota1"),
            "ota2_output_v2": noise_variance(work / "noise_ota2.txt", "xota2"),
        },
        "fit": loop_figures["fit"],
    }
    figures = json.loads(json.dumps(figures, default=float))
    _finite(figures, "blocks")
    (work / "blocks.json").write_text(json.dumps(figures, indent=2) + "\n")
    return figures, {"swing_v": swing, "int1_feedthrough": float(loop_figures["int1_feedthrough"]),
                     "int1_resonator_error": float(loop_figures["int1_resonator_error"]),
                     "adder_reset_residue": float(np.sqrt(np.mean(residue ** 2))),
                     "adder_memory": float(loop_figures["adder_memory"])}


def signoff_arguments(environment=os.environ):
    """Header, netlist, corner, vdd, temperature and seed of a signoff run, in characterise's order.

    signoff leaves the seed empty outside the mismatch samples, and -1 stands for that.
    """
    seed = environment.get("SIGNOFF_SEED", "").strip()
    return (environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
            environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_VDD"]),
            float(environment["SIGNOFF_TEMP"]), int(seed) if seed else -1)


def main():
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        figures, checks = characterise_with_checks(Path(os.environ["SIGNOFF_DIR"]),
                                                   *signoff_arguments())
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        sys.exit(f"blocks: {error}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    printed = {
        "int1_input_gain": figures["int1"]["input_gain"],
        "int1_resonator_gain": figures["int1"]["resonator_gain"],
        "int2_gain": figures["int2"]["gain"],
        "adder_x1_gain": figures["adder"]["x1_gain"],
        "adder_x2_gain": figures["adder"]["x2_gain"],
        "adder_input_gain": figures["adder"]["input_gain"],
        "int1_rms_residual_mv": 1e3 * figures["fit"]["int1_rms_residual_v"],
        "int1_feedthrough": checks["int1_feedthrough"],
        "int1_resonator_sigma_pct": 100 * checks["int1_resonator_error"]
        / figures["int1"]["resonator_gain"],
        "swing_v": checks["swing_v"],
        "adder_reset_residue_mv": 1e3 * checks["adder_reset_residue"],
        "adder_memory": checks["adder_memory"],
        "adder_rms_residual_mv": 1e3 * figures["fit"]["adder_rms_residual_v"],
        "cpu_s": cpu,
    }
    for unit, gain in enumerate(figures["int1"]["dac_gains"]):
        printed[f"int1_dac{unit}_gain"] = gain
    for index, threshold in enumerate(figures["quantizer"]["thresholds_v"]):
        printed[f"threshold{index + 1}_mv"] = 1e3 * threshold
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
