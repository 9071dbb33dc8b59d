"""Noise of the slow nodes: the density that sizes the jitter bench's trnoise sources,
and the hand figure of period jitter (Theory of the neuron, "Period jitter").

During a ramp one starve device charges the slow node.  Its channel noise is white
current noise of one-sided density S_i = 2 q I F, with F = 1 in weak inversion and
(8/3) V_T / V_ov in strong inversion.  The jitter bench puts one trnoise current
source on each slow node.  trnoise draws a new sample every NT and interpolates
linearly, so a source of amplitude NA has the one-sided density 2 NA^2 NT well
below 1 / NT, and NA = sqrt(S_i / (2 NT)).
"""
import math

Q = 1.602176634e-19     # C
KB = 1.380649e-23       # J/K

# noise step: the bench's max step, period / STEPS_PER_PERIOD
STEPS_PER_PERIOD = 200

# The input diode is four starve units at I_in.  Each nfet starve unit mirrors its
# noise by (1/4)^2, and the diode's density is four units' density, so a unit sees
# a quarter of its own density again.
DIODE_SHARE = 0.25


def _positive(name, x):
    """x as a float; ValueError unless it is a finite number above 0."""
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name} = {x!r} is not a number")
    if not (math.isfinite(x) and x > 0):
        raise ValueError(f"{name} = {x!r} is not a finite number above 0")
    return x


def thermal_voltage(temp_c):
    """k T / q in V at temp_c in Celsius; ValueError below absolute zero."""
    t = float(temp_c)
    if not math.isfinite(t) or t <= -273.15:
        raise ValueError(f"temperature {temp_c!r} C is not above absolute zero")
    return KB * (t + 273.15) / Q


def overdrive_from_gm(i, gm):
    """V_ov = 2 I / gm, the square law's overdrive from a measured conductance."""
    return 2 * _positive("I", i) / _positive("gm", gm)


def excess_factor(v_ov, temp_c):
    """F of 2 q I F: (8/3) V_T / V_ov in strong inversion, 1 in weak inversion.
    The two meet at V_ov = (8/3) V_T, and below that F stays 1."""
    v_ov = _positive("V_ov", v_ov)
    bound = 8 * thermal_voltage(temp_c) / 3
    return 1.0 if v_ov <= bound else bound / v_ov


def branch_density(i, v_ov, temp_c):
    """One-sided current noise density 2 q I F in A^2/Hz of a saturated device."""
    return 2 * Q * _positive("I", i) * excess_factor(v_ov, temp_c)


def nfet_density(i_n, v_ov, temp_c, diode_share=DIODE_SHARE):
    """The nfet branch's hand formula: its starve unit and the input diode's share."""
    if not (math.isfinite(diode_share) and diode_share >= 0):
        raise ValueError(f"diode share {diode_share!r} is not a number at or above 0")
    return branch_density(i_n, v_ov, temp_c) * (1 + diode_share)


def noise_step(period):
    """NT, the noise step and max step: period / STEPS_PER_PERIOD."""
    return _positive("period", period) / STEPS_PER_PERIOD


def amplitude(s_i, nt):
    """NA in A of a trnoise source of one-sided density s_i (A^2/Hz) at step nt (s)."""
    return math.sqrt(_positive("S_i", s_i) / (2 * _positive("NT", nt)))


def sizing(s_p, s_n):
    """(branch, density): the larger of the pfet branch's density s_p and the nfet
    branch's s_n, which sizes the sources.  At equal densities the pfet branch, the
    simulated one, is named."""
    s_p = _positive("S_p", s_p)
    s_n = _positive("S_n", s_n)
    return ("nfet", s_n) if s_n > s_p else ("pfet", s_p)


def hand_jitter_pct(s_i, i_s, n, c, v_trip, period=None):
    """100 sigma_T / T from the hand formula.  Each of the 2 n ramps a period moves C v_trip at i_s
    and gathers charge noise of variance (s_i / 2) t_ramp, so
    sigma_T = sqrt(n s_i c v_trip / i_s^3) and, over the ramps' own time
    2 n c v_trip / i_s, sigma_T / T = sqrt(q F / (2 n c v_trip)) with
    F = s_i / (2 q i_s).  With period given, T is that period instead, so time
    outside the ramps adds to T and no noise."""
    s_i = _positive("S_i", s_i)
    i_s = _positive("I_s", i_s)
    c = _positive("C", c)
    v_trip = _positive("V_trip", v_trip)
    if int(n) != n or n < 1:
        raise ValueError(f"N = {n!r} is not a whole number of stages")
    sigma_t = math.sqrt(n * s_i * c * v_trip / i_s ** 3)
    t = 2 * n * c * v_trip / i_s if period is None else _positive("period", period)
    return 100 * sigma_t / t


def hand_jitter_period_pct(s_i, i_s, period):
    """100 sigma_T / T from the hand formula with the ramps filling the period: the formula of
    hand_jitter_pct with C v_trip = i_s period / (2 n), which is
    100 sqrt(s_i / (2 i_s^2 period)) whatever n."""
    s_i = _positive("S_i", s_i)
    i_s = _positive("I_s", i_s)
    return 100 * math.sqrt(s_i / (2 * i_s ** 2 * _positive("period", period)))


def parse_points(text, tag):
    """The deck's echo lines 'TAG X uA: key value key value ...' as
    [(X, {key: value})] in their order; ValueError for a line that starts with tag
    but does not read so, or holds a value that is not a number."""
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.startswith(tag + " "):
            continue
        head, sep, rest = line[len(tag) + 1:].partition(" uA:")
        words = rest.split()
        if not sep or len(words) % 2:
            raise ValueError(f"line {n}: does not read '{tag} X uA: key value ...': {line.strip()[:80]!r}")
        try:
            i_ua = float(head)
            values = {k: float(v) for k, v in zip(words[::2], words[1::2])}
        except ValueError:
            raise ValueError(f"line {n}: not a number in {line.strip()[:80]!r}")
        if len(values) != len(words) // 2:
            raise ValueError(f"line {n}: a key twice in {line.strip()[:80]!r}")
        out.append((i_ua, values))
    return out


def points_by_current(text, tag, keys, currents):
    """{I_in in uA: values} of the TAG lines; ValueError unless each of currents is there
    exactly once with every one of keys."""
    out = {}
    for i_ua, v in parse_points(text, tag):
        if i_ua in out:
            raise ValueError(f"two {tag} lines at {i_ua:g} uA")
        missing = [k for k in keys if k not in v]
        if missing:
            raise ValueError(f"the {tag} line at {i_ua:g} uA has no {', '.join(missing)}")
        out[i_ua] = v
    for i_ua in currents:
        if i_ua not in out:
            raise ValueError(f"no {tag} line at {i_ua:g} uA")
    return out
