# ==============================================================================
# planned.py    stage lists of cells still to come, as test cases
# ==============================================================================

from pasize.topology.base import Stage, Topology

SUPPLIES = [("VGND", "INOUT"), ("VNB", "INOUT"), ("VPB", "INOUT"), ("VPWR", "INOUT")]


def inverter(gate, out, n_group="n", p_group="p"):
    return Stage(gate, "VGND", out, "VPWR", out, n_group, p_group)


# ------------------------------------------------------------------------------
# Stage lists
# ------------------------------------------------------------------------------

# Buffer whose output stage takes its gate from the first stage's drain
BUFFER = Topology("buf_2", "A", [("A", "INPUT")] + SUPPLIES + [("X", "OUTPUT")],
                  stages=[inverter("A", "XB", "n0", "p0"), inverter("XB", "X", "n1", "p1")],
                  groups=("n0", "p0", "n1", "p1"))

# DICE storage core, stage k with gate Xk, p drain X(k+1) and n drain X(k-1)
DICE = Topology("dice_core", "", [("X0", "INOUT"), ("X1", "INOUT"), ("X2", "INOUT"),
                                  ("X3", "INOUT")] + SUPPLIES,
                stages=[Stage(f"X{k}", "VGND", f"X{(k - 1) % 4}", "VPWR", f"X{(k + 1) % 4}")
                        for k in range(4)],
                groups=("n", "p"))

# Majority mirror gate on shared stages, then the output inverter
MAJORITY = Topology("maj3_1", "AB+BC+CA", [("A", "INPUT"), ("B", "INPUT"), ("C", "INPUT")]
                    + SUPPLIES + [("X", "OUTPUT")],
                    stages=[Stage("A", "n1", "XB", "p1", "XB", "na", "pa"),
                            Stage("A", "VGND", "n2", "VPWR", "p2", "na", "pa"),
                            Stage("B", "VGND", "n1", "VPWR", "p1", "na", "pa"),
                            Stage("B", "VGND", "n2", "VPWR", "p2", "na", "pa"),
                            Stage("C", "n2", "XB", "p2", "XB", "na", "pa"),
                            inverter("XB", "X", "ni", "pi")],
                    groups=("na", "pa", "ni", "pi"))
