"""Regulator"""


class Ldo:
    """Static LDO: the lower of the regulated and the dropout output.

    In regulation VREG = v_reg - r_load I + line (VRECT - v_line_ref), in dropout
    VREG = VRECT - r_drop I, and the pass current never exceeds i_max. Disabled, it passes
    nothing.
    """

    def __init__(self, params):
        ldo = params.ldo
        self.v_reg = ldo.v_reg
        self.r_load = ldo.r_load
        self.line = ldo.line
        self.v_line_ref = ldo.v_line_ref
        self.r_drop = ldo.r_drop
        self.i_max = ldo.i_max
        self.i_q = ldo.i_q

    def setpoint(self, vrect):
        return self.v_reg + self.line * (vrect - self.v_line_ref)

    def output(self, vrect, current):
        """VREG at a pass current, or None above i_max, where VREG is not held."""
        if current > self.i_max:
            return None
        return min(self.setpoint(vrect) - self.r_load * current, vrect - self.r_drop * current)

    def pass_current(self, vrect, vreg, enabled=True):
        """Pass current into VREG at the given rails, and its slopes in VRECT and VREG."""
        if not enabled:
            return 0.0, 0.0, 0.0
        regulated = (self.setpoint(vrect) - vreg) / self.r_load
        dropout = (vrect - vreg) / self.r_drop
        if regulated <= dropout:
            current, d_vrect, d_vreg = regulated, self.line / self.r_load, -1.0 / self.r_load
        else:
            current, d_vrect, d_vreg = dropout, 1.0 / self.r_drop, -1.0 / self.r_drop
        if current <= 0.0:
            return 0.0, 0.0, 0.0
        if current >= self.i_max:
            return self.i_max, 0.0, 0.0
        return current, d_vrect, d_vreg
