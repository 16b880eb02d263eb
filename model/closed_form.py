"""Linear phase-domain loop from the same parameters as the time-domain model.

The control port is included. The PFD is taken as a continuous phase detector (average pump current
I e / T_ref), so sampling and the pulse width are left out, which holds while the bandwidth stays near
a hundredth of the reference.
"""
import numpy as np
from numpy.polynomial import polynomial as poly

from model.loop import ModelError


def _filter(parameters):
    """Numerator terms and denominator of the gate voltage per pump current, ascending in s.

    gate = R (I_p (1 + s R C1) + I_i) / det(s), with det(s) = s D(s).
    """
    p = parameters
    tau = p.rport * p.cport
    vc_row = poly.polyadd(poly.polymul([1, p.r * p.c2], [1, tau]), [0, p.r * p.cport])
    det = poly.polysub(poly.polymul(vc_row, [1, p.r * p.c1]), [1, tau])
    if abs(det[0]) > 1e-12 * np.max(np.abs(det)):
        raise ModelError("the filter's determinant has no zero at DC")
    return np.trim_zeros(det[1:], "b")


def loop_gain(parameters, kv):
    """Open-loop gain L(s) = num / den as ascending coefficient arrays, for K_v in Hz/V."""
    p = parameters
    if kv <= 0:
        raise ModelError("K_v must be positive")
    reduced = _filter(p)                             # det / s
    num = kv * p.r * np.array([p.ip + p.ii, p.ip * p.r * p.c1])
    den = p.ratio * poly.polymul([0, 0, 1], reduced)  # N s^2 D(s)
    return num, den


def response(parameters, kv, hertz):
    """Closed-loop H = L / (1 + L) from ref phase to fb phase, at the given frequencies."""
    num, den = loop_gain(parameters, kv)
    s = 2j * np.pi * np.asarray(hertz, dtype=float)
    gain = poly.polyval(s, num) / poly.polyval(s, den)
    return gain / (1 + gain)


def bandwidth_peaking(parameters, kv):
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB) of |H|, H(0) being 1."""
    hertz = np.logspace(3, 10, 3501)
    magnitude = np.abs(response(parameters, kv, hertz))
    peaking = 20 * np.log10(np.max(magnitude))
    below = np.nonzero(magnitude < 1 / np.sqrt(2))[0]
    below = below[hertz[below] > hertz[np.argmax(magnitude)]]
    if below.size == 0:
        raise ModelError("the closed loop does not fall 3 dB below 10 GHz")
    index = below[0]
    low, high = hertz[index - 1], hertz[index]
    for _ in range(60):
        middle = np.sqrt(low * high)
        if abs(response(parameters, kv, middle)) < 1 / np.sqrt(2):
            high = middle
        else:
            low = middle
    return float(np.sqrt(low * high)), float(max(peaking, 0.0))


def poles(parameters, kv):
    num, den = loop_gain(parameters, kv)
    return poly.polyroots(poly.polyadd(den, num))


def step_error(parameters, kv, times):
    """Phase error (fb minus ref) after a unit step of the fb lag at t = 0: inverse of 1 / (s (1 + L)).

    Sum of residues at the closed loop's poles, which are simple for any real filter.
    """
    num, den = loop_gain(parameters, kv)
    characteristic = poly.polyadd(den, num)
    top = den[1:]                                    # den / s, since den holds s^2
    roots = poly.polyroots(characteristic)
    if np.any(roots.real >= 0):
        raise ModelError("the closed loop is unstable")
    slope = poly.polyder(characteristic)
    times = np.asarray(times, dtype=float)
    result = np.zeros(times.shape, dtype=complex)
    for root in roots:
        result += poly.polyval(root, top) / poly.polyval(root, slope) * np.exp(root * times)
    return result.real
