"""Rectifier bridge"""

import math


def lambert_w(log_z):
    """Principal branch of W(z) for z = exp(log_z), z > 0."""
    if log_z < -30.0:
        return math.exp(log_z)
    if log_z < 1.0:
        w = math.exp(log_z) / (1.0 + math.exp(log_z))
    else:
        w = log_z - math.log(log_z) if log_z > 1.5 else 1.0

    # solve w + ln w = ln z
    for _ in range(40):
        change = w * (1.0 + log_z - math.log(w)) / (1.0 + w) - w
        w += change
        if abs(change) <= 1e-14 * w:
            break
    return w


class Bridge:
    """Static bridge between the coil pads, the VRECT capacitor and VSS.

    Each pMOS is r_mp while its gate terminal lies below its own terminal, so exactly one pMOS
    conducts for a given sign of AC1 - AC2, and it goes in series with the VRECT strap and the
    capacitor's ESR. Each nMOS is r_mn, with its VSS strap, while its comparator keeps it
    closed. Each body diode (Shockley with diode_rs) runs from the VSS pad to the switch's
    terminal. The coil straps r_ac sit between the pads and the terminals.

    For one sign of AC1 - AC2 the high terminal H connects to VRECT and the low terminal L
    returns the current from VSS. With j the current out of the high pad, the pad voltage is

        u = H(j) - L + 2 r_ac j,  j = I_diode(-L) - s_low L / R_n,
        H = (V / R_p + j) / (1 / R_p + s_high / R_n)

    which rises monotonically as L falls, so it is solved for L.
    """

    def __init__(self, params):
        bridge = params.bridge
        straps = params.straps
        self.r_mp = bridge.r_mp
        self.r_mn = bridge.r_mn
        self.r_ac = straps.r_ac
        self.r_vrect = straps.r_vrect
        self.r_vss = straps.r_vss
        self.esr = params.link.esr
        self.r_p = bridge.r_mp + straps.r_vrect + params.link.esr
        self.r_n = bridge.r_mn + straps.r_vss
        self.diode_is = bridge.diode_is
        self.diode_rs = bridge.diode_rs
        self.diode_vt = bridge.diode_n * params.thermal_voltage
        self._log_is_rs = math.log(bridge.diode_is * bridge.diode_rs / self.diode_vt)

    def diode(self, forward):
        """Body diode current and its slope for a forward voltage across diode and rs."""
        vt = self.diode_vt
        exponent = forward / vt
        if exponent < 40.0:
            current = self.diode_is * math.exp(exponent)
            if current * self.diode_rs < 1e-7 * vt:
                return current - self.diode_is, current / vt
        log_z = self._log_is_rs + (forward + self.diode_is * self.diode_rs) / vt
        total = vt / self.diode_rs * lambert_w(log_z)
        return total - self.diode_is, 1.0 / (self.diode_rs + vt / total)

    def solve(self, w, c, vrect, low_closed, high_closed, guess=None):
        """Solve u = w - c j for one sign of AC1 - AC2 (u = |AC1 - AC2| at the pads).

        w is the pad voltage that the coil would have without the new current and c >= 0 its
        drop per ampere (zero for a voltage source). Returns (L, j, H, diode current).
        """
        r_n = self.r_n
        k_high = 1.0 / (1.0 / self.r_p + (1.0 / r_n if high_closed else 0.0))
        h_open = k_high * vrect / self.r_p
        series = k_high + 2.0 * self.r_ac + c

        # no current with the low switch open and its diode reverse biased
        if not low_closed:
            low = h_open - w
            if low >= 0.0:
                return low, 0.0, h_open, 0.0
            if guess is None or guess > 0.0:
                guess = max(low, -0.5)
        elif guess is None:
            guess = (h_open - w) / (1.0 + series / r_n)

        g_low = 1.0 / r_n if low_closed else 0.0
        low = guess
        lower = -math.inf
        upper = math.inf
        for _ in range(100):
            diode, slope = self.diode(-low)
            current = diode - g_low * low
            error = k_high * current + h_open - low + (2.0 * self.r_ac + c) * current - w
            derivative = -series * (slope + g_low) - 1.0
            if error > 0.0:
                lower = low
            else:
                upper = low
            change = -error / derivative
            change = max(min(change, 0.1), -0.1)
            new = low + change
            if not lower < new < upper:
                new = 0.5 * (lower + upper) if math.isfinite(lower + upper) else new
            if abs(new - low) < 1e-13:
                low = new
                break
            low = new
        diode, _ = self.diode(-low)
        current = diode - g_low * low
        return low, current, k_high * (vrect / self.r_p + current), diode
