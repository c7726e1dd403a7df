"""Inductive link"""

import numpy as np

# state order
PRIMARY = 0
SECONDARY = 1
SERIES_CAP = 2
TUNING_CAP = 3


class Link:
    """The 13.56 MHz link as a linear state-space system.

    The primary is driven by a * sin(omega t) through r_source and the series tuning capacitor,
    and the secondary coil is tuned by c_tune across the coil terminals. The state is
    (primary current, secondary coil current, series capacitor voltage, AC1 - AC2), and the
    bridge current (out of AC1, back into AC2) enters the last equation:

        Lp dip/dt + M dis/dt = drive - (r_source + r_coil) ip - v_series
        M dip/dt + Ls dis/dt = v_ac - r_coil is
        C_tune dv_series/dt = ip
        C_tune dv_ac/dt = -is - i_bridge
    """

    def __init__(self, params, k=None):
        link = params.link
        self.k = link.k if k is None else float(k)
        self.omega = params.omega
        self.period = params.period
        self.c_tune = link.c_tune
        r_coil = params.r_coil
        mutual = self.k * link.l_coil
        inductance = np.array([[link.l_coil, mutual], [mutual, link.l_coil]])
        gamma = np.linalg.inv(inductance)

        # inductor voltages from the state
        voltages = np.array([
            [-(link.r_source + r_coil), 0.0, -1.0, 0.0],
            [0.0, -r_coil, 0.0, 1.0],
        ])
        self.a = np.zeros((4, 4))
        self.a[0:2, :] = gamma @ voltages
        self.a[SERIES_CAP, PRIMARY] = 1.0 / link.c_tune
        self.a[TUNING_CAP, SECONDARY] = -1.0 / link.c_tune
        self.b = np.array([gamma[0, 0], gamma[1, 0], 0.0, 0.0])
        self.e = np.array([0.0, 0.0, 0.0, -1.0 / link.c_tune])
        self.r_source = link.r_source

    def trapezoid(self, step):
        """Matrices of one trapezoidal step, x1 = m x0 + n (u0 + u1) + p (i0 + i1)."""
        eye = np.eye(4)
        inverse = np.linalg.inv(eye - 0.5 * step * self.a)
        m = inverse @ (eye + 0.5 * step * self.a)
        n = 0.5 * step * inverse @ self.b
        p = 0.5 * step * inverse @ self.e
        return m, n, p

    def phasors(self, r_load):
        """State phasors per volt of drive with a resistor across the coil terminals.

        A state x(t) is Im(X exp(j omega t)) for the drive sin(omega t).
        """
        matrix = self.a.astype(complex).copy()
        matrix[TUNING_CAP, TUNING_CAP] -= 1.0 / (r_load * self.c_tune)
        return np.linalg.solve(1j * self.omega * np.eye(4) - matrix, self.b.astype(complex))
