"""Cells and their characterisation decks"""

from dataclasses import dataclass

from zarcol.char.spice import CharError

# Kit end points for input slew; PFSCL outputs see eight drivers, a keeper and a receiver.
SLEWS_NS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)
BUS_LOADS_PF = (0.001, 0.02, 0.05, 0.1, 0.2)

# CMOS outputs take the loads of sg13g2_buf_1 and sg13g2_inv_1 at the points that the slews take
# from the kit's seven (first, second, fourth, sixth and last).
CMOS_LOADS_PF = (0.001, 0.0234, 0.0648, 0.18, 0.3)

# Bus pins are driven between the replica loop's target, 4/13 of VDD below VDD, and VDD.
BUS_LOW_SHARE = 9 / 13

SLEW_SPAN = 0.6
STEP = 20e-12
STEPS_PER_TAU = 25
LEAD = 0.2e-9
FIXTURE_SUPPLY = "vdd_fixture"


@dataclass
class Cell:
    name: str
    ports: tuple
    kind: str
    inputs: tuple = ()
    output: str = ""
    function: str = ""
    three_state: str = ""
    bias_pins: tuple = ()
    fixture: tuple = ()
    rtl: str = ""
    slews_ns: tuple = SLEWS_NS
    loads_pf: tuple = BUS_LOADS_PF
    step: float = STEP
    specify_load_pf: float = 0.05
    inouts: tuple = ()


CELLS = {
    "zarcol_pfbias": Cell(
        name="zarcol_pfbias",
        ports=("VBIAS", "VPBIAS", "VDD", "VSS"),
        kind="bias",
        bias_pins=("VBIAS", "VPBIAS"),
    ),
    "zarcol_pfbuf_t3_1": Cell(
        name="zarcol_pfbuf_t3_1",
        ports=("A", "ENB", "Z", "VBIAS", "VPBIAS", "VDD", "VSS"),
        kind="pfscl_tristate",
        inputs=("A", "ENB"),
        output="Z",
        function="A",
        three_state="ENB",
        bias_pins=("VBIAS", "VPBIAS"),
        fixture=("zarcol_pfbias",),
        rtl="assign Z = ENB ? 1'bz : A;",
    ),
    "zarcol_pfrx_1": Cell(
        name="zarcol_pfrx_1",
        ports=("A", "Y", "VBIAS", "VPBIAS", "VDD", "VSS"),
        kind="receiver",
        inputs=("A",),
        output="Y",
        function="A",
        bias_pins=("VBIAS", "VPBIAS"),
        fixture=("zarcol_pfbias",),
        rtl="assign Y = A;",
        loads_pf=CMOS_LOADS_PF,
        specify_load_pf=CMOS_LOADS_PF[1],
    ),
    "zarcol_pfkeep_1": Cell(
        name="zarcol_pfkeep_1",
        ports=("Z", "VDD", "VSS"),
        kind="keeper",
        rtl="pullup (Z);",
        inouts=("Z",),
    ),
}


def bus_levels(vdd):
    """Low and high level of a bus pin at a supply."""
    return vdd * BUS_LOW_SHARE, vdd


def ramp(slew_ns):
    """Full ramp time of a straight edge whose 20 to 80 percent time is the slew."""
    return slew_ns * 1e-9 / SLEW_SPAN


def netlists(cell, folder):
    """Include lines for the cell's extracted netlist and its fixture's."""
    names = (cell.name,) + tuple(cell.fixture)
    return "\n".join(f'.include "{folder}/{name}.spice"' for name in names) + "\n"


def fixture_instance(cell, fixture, instance, supply, ground, tag=""):
    """Instance line of a bias fixture whose outputs drive the cell's bias nets, named pin + tag."""
    if fixture not in CELLS:
        raise CharError(f"{cell.name} has an unknown fixture {fixture}")
    driven = tuple(port for port in CELLS[fixture].ports if port not in ("VDD", "VSS"))
    if driven != cell.bias_pins:
        raise CharError(f"fixture {fixture} drives {' '.join(driven) or 'nothing'}, "
                        f"not the bias pins {' '.join(cell.bias_pins) or 'none'} of {cell.name}")
    nodes = {"VDD": supply, "VSS": ground}
    words = [nodes.get(port, f"{port.lower()}{tag}") for port in CELLS[fixture].ports]
    return f"{instance} {' '.join(words)} {fixture}"


def dut(cell):
    """Instance of the cell with its supplies, and the bias cell on a supply of its own."""
    nodes = " ".join(port.lower() for port in cell.ports)
    lines = [f"Xdut {nodes} {cell.name}", "Vvdd vdd 0 {vdd}", "Vvss vss 0 0"]
    for index, fixture in enumerate(cell.fixture):
        lines.append(f"Vfixture{index} {FIXTURE_SUPPLY}{index} 0 {{vdd}}")
        lines.append(fixture_instance(cell, fixture, f"Xfixture{index}", f"{FIXTURE_SUPPLY}{index}", "vss"))
    return lines


def pwl(points):
    """PWL list for alter, from (time, value) pairs, held to the end."""
    words = []
    for time, value in points:
        words += [f"{time:.6e}", f"{value:.6g}"]
    return "[ " + " ".join(words) + " 1 " + f"{points[-1][1]:.6g} ]"


def bus_points(vdd, start_high, edges, slew_ns):
    """(time, value) pairs for a wave between the bus levels that toggles at each edge start."""
    low, high = bus_levels(vdd)
    level = high if start_high else low
    points = [(0.0, level)]
    for when in edges:
        points.append((when, level))
        level = low if level == high else high
        points.append((when + ramp(slew_ns), level))
    return points


def pulse_points(vdd, start_high, edges, slew_ns):
    """(time, value) pairs for a wave that toggles at each edge start."""
    level = vdd if start_high else 0.0
    points = [(0.0, level)]
    for when in edges:
        points.append((when, level))
        level = 0.0 if level else vdd
        points.append((when + ramp(slew_ns), level))
    return points


def settle_time(corner_levels, load_pf):
    """Window after a ramp that lets a bus output settle: twelve load time constants and 0.3 ns."""
    resistance = corner_levels["swing"] / corner_levels["tail"]
    tau = 1.5 * resistance * (load_pf * 1e-12 + 15e-15)
    return 12 * tau + 0.3e-9, tau


def point_step(cell, tau):
    """Maximum step of one grid point: the cell's own, or a 25th of the output's time constant.

    A 20 ps step read a 51 ps fall slew on 1 fF as 55 ps at the fast corner, so light loads get a
    finer step.
    """
    if not tau > 0:
        raise ValueError(f"time constant {tau} s is not positive")
    return min(cell.step, tau / STEPS_PER_TAU)


def options():
    # The default sparse solver, because KLU reported a singular matrix at the node between two rppd
    # segments of the bias fixture in the slow-corner enable deck, and the default solver did not.
    # noopiter goes straight to gmin stepping, because with the replica loop in the fixture the first
    # direct Newton step of the fast-corner levels deck found the matrix singular at such a node too;
    # gmin stepping then reached the same operating point.
    return ".option method=gear trtol=0.15 noopiter\n"


def control(body):
    return ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n" + body + "quit\n.endc\n.end\n"
