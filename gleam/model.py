"""The gleam-link model: the receiver's small-signal response, noise, eye and DC error as equations.

The receiver is six nodes, IIN, TOUT, VPOST, OUT and the bias lines NB and PB, and each block is
an admittance on its own ports, entry by entry a conductance and a capacitance, y_ij = G_ij +
s C_ij, taken from its block run (1 kHz for G, 100 MHz for C). The bias lines are nodes because
above their filters' corners (4 to 12 MHz) the blocks' gate-drain capacitances move them, and the
devices they bias then feed the signal back: each stage loses a few tenths of a dB there. The
receiver's response is the nodal solution Y(s) V = I with the photocurrent at IIN.

TIA (gl_tia, a shunt-feedback common-source stage), between IIN and TOUT:
    y11 = G_f + s (C_in + C_f)        y12 = -(G_f + s C_f)
    y21 = g_m - G_f - s C_f           y22 = g_o + G_f + s (C_o + C_f)
With the photodiode's capacitance C_pd and the post-amplifier's input C_ip at TOUT (and the bias
lines held) the denominator is a2 s^2 + a1 s + a0 with
    (s (C_T + C_f) + G_f) (s (C_L + C_f) + g_o + G_f) + (G_f + s C_f) (g_m - G_f - s C_f),
C_T = C_pd + C_in + wire, C_L = C_o + C_ip, so f0 = sqrt(a0 / a2) / 2 pi and Q = sqrt(a0 a2) / a1.

Post-amplifier (gl_postamp), ports TOUT, VPOST, NB and PB (the replica on its PG line, as in
the receiver). Its VPOST entry holds the gyrator apart: M1 (gate at k VPOST) sinks k g_m1 VPOST
from Y, Y's own admittance is G_Y + s C_Y (R_Y with the devices' output conductance, and C_Y),
and M2 (a follower from Y, its well on VPOST) draws g_m2 (VPOST - Y). So
    Y_g(s) = g_m2 (1 + k g_m1 R_Y / (1 + s R_Y C_Y)),   R_Y = 1 / G_Y,
an admittance that falls from g_m2 (1 + k g_m1 R_Y) to g_m2: the shelf 1 + k g_m1 R_Y, with its
zero at 1 / (2 pi R_Y C_Y) and its pole at the shelf times that.

Buffer (gl_buffer, an lvt source follower), ports VPOST, OUT and NB, into the next stage's
200 fF: its output pole is G_b / 2 pi C_b, G_b its OUT conductance (g_m + g_mb + g_ds of the
follower and the tail) and C_b all of OUT's capacitance. gl_bias gives NB and PB their own
admittance to ground.

Input-referred noise density (A^2/Hz, at temperature T). A noise current injected at node X
reaches OUT through Z = Y^-1 as Z[OUT, X]; it is referred to the input by Z[OUT, X] over the
photocurrent's own transfer:
    Rf                4 k T G_f at IIN
    input device      4 k T gamma g_m at TOUT
    TIA load          4 k T gamma g_mL at TOUT
    TIA pull-down     4 k T G_pd at TOUT
    level shift       4 k T (gamma g_m + g_m^2 R) / (1 + g_m R)^2 at IIN, for the degenerated
                      source and sink each
    replica           S_VLS |g_m,ls / (1 + g_m,ls R_ls)|^2 at IIN (VLS's noise, replica run)
    bias lines        S_NB |Y_NB|^2 at NB and S_PB |Y_PB|^2 at PB (gl_bias alone, Norton form)
    the rest          S_VPOST |Y_VPOST|^2 at VPOST and S_OUT |Y_OUT|^2 at OUT (the post-amp and
                      buffer runs, each with its input held, as Norton currents)
where gamma is 1, the short-channel value for the L = 0.15 um devices of the TIA (an assumption
of the model, not fitted).

DC error: VPOST settles where M1 carries its current, VPOST = V_GS1 / k, and OUT = VPOST - V_GS,b,
with k the divider's ratio of its resistor units and the two V_GS from the .op: the error says
how far the divider's ratio of units alone explains the dark level. The untrimmed offset is an
estimate from the kit's threshold mismatch of the two devices that set that level:
sigma_OUT^2 = (A_b sigma_Vt1 / k)^2 + sigma_Vtb^2 (M1's four units drawn apart, the follower as
one device); the other devices' mismatch is left out, and the transistors' own figure is the wake
row's sigma over 30 samples.

The parameters come from block runs at the corner in hand (gleam/fit.py); this file only
computes with them.
"""

import math

import numpy as np

K_BOLTZMANN = 1.380649e-23
GAMMA = 1.0


def kelvin(celsius):
    return celsius + 273.15


# BLOCK EQUATIONS

def photodiode(s, c_pd, r_pd):
    """Norton form of the photodiode model at IIN: (share of the photocurrent, source admittance)."""
    return 1.0 / (1.0 + s * r_pd * c_pd), s * c_pd / (1.0 + s * r_pd * c_pd)


NODES = ["iin", "tout", "vpost", "out", "nb", "pb"]


def gyrator_y(s, p):
    """The gyrator's admittance at VPOST: g_m2 (1 + k g_m1 R_Y / (1 + s R_Y C_Y))."""
    shelf = p["k"] * p["gm1"] * p["r_y"]
    return p["gm2"] * (1.0 + shelf / (1.0 + s * p["r_y"] * p["c_y"]))


def lumped(block, s):
    """A block's admittance matrix on its ports: G + s C, entry by entry."""
    return np.asarray(block["g"])[None] + s[:, None, None] * np.asarray(block["c"])[None]


def admittance(s, p):
    """The receiver's nodal admittance matrix at each s: every block on its ports, the gyrator
    at VPOST, the photodiode at IIN, the wires at IIN, TOUT and VPOST, the next stage at OUT."""
    y = np.zeros((len(s), len(NODES), len(NODES)), dtype=complex)
    for block in p["blocks"].values():
        at = [NODES.index(port) for port in block["ports"]]
        y[:, np.ix_(at, at)[0], np.ix_(at, at)[1]] += lumped(block, s)
    vpost, iin, out = NODES.index("vpost"), NODES.index("iin"), NODES.index("out")
    tout = NODES.index("tout")
    y[:, tout, tout] += s * p["c_wtout"]
    y[:, vpost, vpost] += gyrator_y(s, p) + s * p["c_wpost"]
    y[:, iin, iin] += photodiode(s, p["c_pd"], p["r_pd"])[1] + s * p["c_wiin"]
    y[:, out, out] += s * p["c_load"]
    return y


def impedance(freq, p):
    """Z = Y^-1: node voltages per ampere injected at each node, at each frequency."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return np.linalg.inv(admittance(s, p))


def chain(freq, p):
    """Node voltages per ampere of photocurrent, by node name.

    The photocurrent is drawn out of the photodiode's node (light pulls IIN down), so a positive
    photocurrent raises TOUT and lowers VPOST and OUT, as on the transistors.
    """
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    share = photodiode(s, p["c_pd"], p["r_pd"])[0]
    z = impedance(freq, p)
    column = z[:, :, NODES.index("iin")] * (-share)[:, None]
    return {name: column[:, index] for index, name in enumerate(NODES)}


def transimpedance(freq, p):
    return chain(freq, p)["out"]


def tia_poles(p):
    """f0 (Hz) and Q of the TIA's closed loop with the photodiode and the post-amp's input.

    The photodiode's 50 Ohm is left out here (its pole lies above 6 GHz); chain() keeps it.
    """
    c_t = p["c_pd"] + p["c_in"] + p["c_wiin"]
    c_l = p["c_o"] + p["c_ip"] + p["c_wtout"]
    g_f, c_f, gm, g_o = p["g_f"], p["c_f"], p["gm_n"], p["g_o"]
    # (s C_T + G_f + s C_f)(g_o + G_f + s (C_L + C_f)) + (G_f + s C_f)(g_m - G_f - s C_f)
    first = np.polymul([c_t + c_f, g_f], [c_l + c_f, g_o + g_f])
    second = np.polymul([c_f, g_f], [-c_f, gm - g_f])
    a2, a1, a0 = np.polyadd(first, second)
    return math.sqrt(a0 / a2) / (2 * math.pi), math.sqrt(a0 * a2) / a1


def gyrator_zero(p):
    """The gyrator's zero (Hz) and its shelf, the ratio of its impedance above and below it."""
    return 1.0 / (2 * math.pi * p["r_y"] * p["c_y"]), 1.0 + p["k"] * p["gm1"] * p["r_y"]


def buffer_pole(p):
    """The follower's output pole with the next stage: its output conductance over all of OUT's
    capacitance."""
    return p["g_b"] / (2 * math.pi * p["c_b"])


# NOISE

def degenerated_noise(gm, r, temp_c):
    """Drain current noise (A^2/Hz) of a device with source resistance r: 4kT(gamma gm + gm^2 r)/(1+gm r)^2."""
    return 4 * K_BOLTZMANN * kelvin(temp_c) * (GAMMA * gm + gm * gm * r) / (1 + gm * r) ** 2


def noise_density(freq, p, spectra):
    """Input-referred noise current density (A^2/Hz) by source, at the frequencies `freq`.

    A noise current i injected at node X reaches OUT through Z[OUT, X], and the photocurrent
    through -share Z[OUT, IIN]; i is referred to the input by their ratio. spectra holds the
    output noise voltage densities (V^2/Hz) of the block runs on the same grid: vls (the
    replica's VLS line), nb and pb (the bias lines, the bias block alone), vpost (the
    post-amplifier with its input held) and out (the buffer with its input held); each becomes
    a Norton current through its block's own admittance at that node.
    """
    four_kt = 4 * K_BOLTZMANN * kelvin(p["temp"])
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    z = impedance(freq, p)
    out = NODES.index("out")
    to_input = z[:, out, NODES.index("iin")] * (-photodiode(s, p["c_pd"], p["r_pd"])[0])

    def refer(node):
        return np.abs(z[:, out, NODES.index(node)] / to_input) ** 2

    def own(letter, node, extra=0.0):
        block = p["blocks"][letter]
        at = block["ports"].index(node)
        return np.abs(block["g"][at][at] + s * block["c"][at][at] + extra) ** 2

    gm_ls = p["gm_ls"] / (1 + p["gm_ls"] * p["r_ls"])
    level_shift = (degenerated_noise(p["gm_ls"], p["r_ls"], p["temp"])
                   + degenerated_noise(p["gm_sk"], p["r_sk"], p["temp"]))
    post_load = gyrator_y(s, p) + s * (p["c_ib"] + p["c_wpost"])
    return {
        "rf": four_kt * p["g_f"] * refer("iin"),
        "input": four_kt * GAMMA * p["gm_n"] * refer("tout"),
        "load": four_kt * GAMMA * p["gm_l"] * refer("tout"),
        "pulldown": four_kt * p["g_pd"] * refer("tout"),
        "level_shift": level_shift * refer("iin"),
        "replica": spectra["vls"] * gm_ls ** 2 * refer("iin"),
        "bias": spectra["nb"] * own("g", "nb") * refer("nb")
                + spectra["pb"] * own("g", "pb") * refer("pb"),
        "postamp": spectra["vpost"] * own("p", "vpost", post_load) * refer("vpost"),
        "buffer": spectra["out"] * own("b", "out", s * p["c_load"]) * refer("out"),
    }


def integrate(freq, density, stop):
    """sqrt of the integral of a density from freq[0] to exactly stop (the density at stop
    interpolated on log f)."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    keep = freq < stop
    edge = float(np.interp(np.log10(stop), np.log10(freq), density))
    return math.sqrt(float(np.trapezoid(np.append(density[keep], edge), np.append(freq[keep], stop))))


# EYE

def periodic_response(bits, unit_interval, edge, amplitude, response, samples_per_bit=64):
    """Steady-state output for a periodic bit pattern, sent as a current of 0 or `amplitude`.

    Each bit is a trapezoid with linear edges of `edge` seconds (10 % to 90 % of a full ramp taken
    as the whole ramp). The pattern repeats, so the output is exact on its harmonics:
    out = IFFT(response(k / T) * FFT(in)). response(freq) gives volts per ampere; freq 0 is
    passed as the pattern's lowest harmonic divided by 1000, where the response is flat.
    Returns (time, input, output) over one period.
    """
    bits = np.asarray(bits, dtype=float)
    count = len(bits) * samples_per_bit
    period = len(bits) * unit_interval
    time = np.arange(count) * period / count
    # level at each sample: the bit in progress, ramping from the previous bit over `edge`
    index = np.floor(time / unit_interval).astype(int)
    into = time - index * unit_interval
    previous = np.roll(bits, 1)[index]
    current = bits[index]
    ramp = np.clip(into / edge, 0.0, 1.0) if edge > 0 else np.ones_like(into)
    waveform = amplitude * (previous + (current - previous) * ramp)
    spectrum = np.fft.rfft(waveform)
    freq = np.fft.rfftfreq(count, period / count)
    freq[0] = freq[1] / 1000
    output = np.fft.irfft(spectrum * response(freq), count)
    return time, waveform, output


def eye_opening(output, bits, samples_per_bit, noise_sigma=0.0, sigmas=7.0):
    """Vertical eye opening at the best phase, as a share of the mean 1-to-0 distance.

    The output is sampled once a bit at every phase. A 1 may pull the output either way: the
    sense is taken from the mean levels. At each phase the inner opening is the gap between the
    nearest 1 and the nearest 0; the best phase has the widest. The opening is that gap over the
    difference of the mean 1 and mean 0 levels at that phase; with noise_sigma, `sigmas` times
    it is taken off each edge. Returns (opening, opening with noise, phase index).
    """
    bits = np.asarray(bits, dtype=int)
    samples = np.asarray(output, dtype=float).reshape(len(bits), samples_per_bit)
    ones, zeros = samples[bits == 1], samples[bits == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise ValueError("an eye needs both 1 and 0 bits")
    sense = 1.0 if ones.mean() > zeros.mean() else -1.0
    inner = sense * (ones.min(axis=0) if sense > 0 else ones.max(axis=0)) \
        - sense * (zeros.max(axis=0) if sense > 0 else zeros.min(axis=0))
    distance = sense * (ones.mean(axis=0) - zeros.mean(axis=0))
    best = int(np.argmax(inner))
    opening = inner[best] / distance[best]
    noisy = (inner[best] - 2 * sigmas * noise_sigma) / distance[best]
    return float(opening), float(noisy), best


# DC ERROR

def dc_output(p):
    """OUT's dark level from the two devices that set it: V_GS1 / k less the follower's V_GS."""
    return p["vgs1"] / p["k_units"] - p["vgs_b"]


def offset_sigma(p):
    """Untrimmed OUT offset (V, one sigma) from M1's and the follower's threshold mismatch."""
    gain = p["gm_b"] / p["g_b"]
    return math.hypot(gain * p["sigma_vt1"] / p["k"], p["sigma_vtb"])


def pelgrom(slope, width, length, units=1):
    """Threshold sigma (V) of `units` devices W x L in parallel, each its own draw; the kit's
    mismatch term is slope / sqrt(W L) with W and L in um."""
    return slope / math.sqrt(width * length) / math.sqrt(units)
