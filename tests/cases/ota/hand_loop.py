# ----------------------------------------------------------------------------
# hand_loop.py : exact loop figures of the ota_loop stand-ins
# ----------------------------------------------------------------------------

import sys
import numpy as np

FREQUENCY = np.logspace(1, 9, 800001)
TIE = 1e-12
WIRE, COMPARATOR = 50e-15, 0.15e-12
VDD, VCM = 1.2, 0.6

# MIM array stand-ins, per unit
UNIT, TOP, BOTTOM = 80e-15, 0.4e-15, 4e-15

# Stand-in ota.spice, per side
GM1, DIODE, CROSS, C1 = 125e-6, 52.5e-6, 47.5e-6, 0.2e-12
GM2, R2, CL, CC, CIN = 450e-6, 88e3, 0.2e-12, 0.6e-12, 0.1e-12
SQUARE, CUBE = 0.421, 1.918
GC, OFFSET, CCMC = 200e-6, 0.02, 0.1e-12
MID = VDD / 2
SUPPLY = 10e-6 + 150e-6

# Stand-in cmfb.spice
GS, RH, CH = 2e-6, 1e6, 15.8e-12

NETWORKS = (("spec", ""), ("ph1", "ph1_"), ("int2", "int2_"))


def units(count):
    return count * UNIT, count * TOP, count * BOTTOM


# Feedback capacitor, summing-node capacitance and the output load beside
# the feedback branch, per side
def network(case):
    if case == "spec":
        cs, cs_top, _ = units(10)
        cf, cf_top, cf_bottom = units(25)
        return cf, cs + cs_top + cf + cf_top + CIN, WIRE + cf_bottom
    if case == "ph1":
        cf, cf_top, cf_bottom = units(25)
        cu, _, cu_bottom = units(5)
        return cf, cf + cf_top + CIN, WIRE + cf_bottom + cu + cu_bottom
    cf, cf_top, cf_bottom = units(10)
    rest, rest_top, _ = units(5 + 2 + 2)
    return cf, cf + cf_top + rest + rest_top + CIN, WIRE + COMPARATOR + cf_bottom


# The ties follow the opposite output in differential mode and hold still
# in common mode, and their current comes from the tie sources
def feedback(s, case, common=False):
    cf, csum, cload = network(case)
    tie = 0 if common else TIE
    beta = (s * cf + tie) / (s * csum + TIE)
    return beta, s * cload + s * cf * (1 - beta)


def conductance(x):
    return (1 + 2 * SQUARE * x + 3 * CUBE * x * x) / R2


def current(x):
    return (x + SQUARE * x * x + CUBE * x ** 3) / R2


# Output common mode above VCM (c) and half difference (d) with the
# summing-node ties held apart by held volts. The bench holds CMC at
# IBIAS + c, so each output loses GC (c - OFFSET).
def operating_point(held):
    drive = GM2 * GM1 / 2 / (DIODE - CROSS)
    c, d = 0.0, held / 2
    for _ in range(60):
        residual = np.array([
            drive * (held - 2 * d) - current(c + d) - GC * (c - OFFSET),
            -drive * (held - 2 * d) - current(c - d) - GC * (c - OFFSET)])
        jacobian = np.array([
            [-conductance(c + d) - GC, -2 * drive - conductance(c + d)],
            [-conductance(c - d) - GC, 2 * drive + conductance(c - d)]])
        c, d = np.array([c, d]) - np.linalg.solve(jacobian, residual)
    return c, d


def stages(s, load, common=False):
    c, _ = operating_point(0.0)
    first = DIODE + CROSS if common else DIODE - CROSS
    a11 = first + s * (C1 + CC)
    a12 = -s * CC
    a21 = GM2 - s * CC
    a22 = conductance(c) + s * (CL + CC) + load
    return a11, a12, a21, a22


def sense(s):
    return GS / (1 / RH + s * (CH + CCMC))


def differential_loop(f, case):
    s = 2j * np.pi * f
    beta, load = feedback(s, case)
    a11, a12, a21, a22 = stages(s, load)
    gain = GM1 * a21 / (a11 * a22 - a12 * a21)
    return gain * beta, beta, gain


def common_loop(f, case):
    s = 2j * np.pi * f
    _, load = feedback(s, case, common=True)
    a11, a12, a21, a22 = stages(s, load, common=True)
    impedance = a11 / (a11 * a22 - a12 * a21)
    return GC * impedance * sense(s)


# Gain at 10 Hz with the two sides at unequal conductance, where the
# common-mode loop through the CMFB feeds back part of the difference.
# Nodes N1P, N1N, OUTP, OUTN and CMC, inputs at +1/2 and -1/2.
def held_gain_db(held):
    s = 2j * np.pi * 10
    c, d = operating_point(held)
    _, load = feedback(s, "spec")
    y = np.zeros((5, 5), complex)
    y[0, 0] = y[1, 1] = DIODE + s * (C1 + CC)
    y[0, 1] = y[1, 0] = CROSS
    y[0, 2] = y[1, 3] = -s * CC
    y[2, 0] = y[3, 1] = GM2 - s * CC
    y[2, 2] = conductance(c + d) + s * (CL + CC) + load
    y[3, 3] = conductance(c - d) + s * (CL + CC) + load
    y[2, 4] = y[3, 4] = GC
    y[4, 2] = y[4, 3] = -0.5
    y[4, 4] = 1 / sense(s)
    v = np.linalg.solve(y, np.array([-GM1 / 2, GM1 / 2, 0, 0, 0], complex))
    return 20 * np.log10(abs(v[2] - v[3]))


def shape_loop(f, gm, r0, c0, rt, lt, ct, rp, cp):
    s = 2j * np.pi * f
    z = 1 / (1 / r0 + s * c0) + 1 / (1 / rt + s * ct + 1 / (s * lt))
    pole = 1 / (1 + s * rp * cp)
    beta, load = feedback(s, "spec")
    return gm * z * pole * beta / (1 + load)


def first_crossing(t):
    level = 20 * np.log10(np.abs(t))
    phase = np.unwrap(np.angle(t)) * 180 / np.pi
    falls = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if len(falls) == 0:
        return None
    k = falls[0]
    part = level[k] / (level[k] - level[k + 1])
    ugf = 10 ** (np.log10(FREQUENCY[k])
                 + part * np.log10(FREQUENCY[k + 1] / FREQUENCY[k]))
    return ugf / 1e6, 180 + phase[k] + part * (phase[k + 1] - phase[k])


def show(name, value):
    print(f"{name} = {value:.6g}")


def common_gains(f):
    for case, prefix in NETWORKS:
        show(f"cm_{prefix}gain_db", 20 * np.log10(abs(common_loop(f, case))))


# Operating point and loops
if sys.argv[1] == "standin":
    c, _ = operating_point(0.0)
    show("idd_ua", SUPPLY * 1e6)
    show("vcmi_v", VDD / 4)
    show("out_cm_v", VCM + c)

    for case, prefix in NETWORKS:
        _, beta, gain = differential_loop(10.0, case)
        show(f"{prefix}feedback_factor", abs(beta))
        show(f"{prefix}dc_gain_db", 20 * np.log10(abs(gain)))
        ugf, pm = first_crossing(differential_loop(FREQUENCY, case)[0])
        show(f"{prefix}ugf_mhz", ugf)
        show(f"{prefix}pm_deg", pm)

    common_gains(1e4)
    for case, prefix in NETWORKS:
        ugf, pm = first_crossing(common_loop(FREQUENCY, case))
        show(f"cm_{prefix}ugf_mhz", ugf)
        show(f"cm_{prefix}pm_deg", pm)

    show("swing_gain_db", held_gain_db(0.6))
    show("edge_gain_db", held_gain_db(0.7))

# Common-mode gains at one frequency
elif sys.argv[1] == "common":
    common_gains(float(sys.argv[2]))

# Loop shapes
elif sys.argv[1] == "shape":
    values = [float(value) for value in sys.argv[2:]]
    found = first_crossing(shape_loop(FREQUENCY, *values))
    if found:
        show("ugf_mhz", found[0])
        show("pm_deg", found[1])

else:
    sys.exit(f"hand_loop.py: unknown case '{sys.argv[1]}'")
