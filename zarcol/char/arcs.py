"""Characterisation arcs, one ngspice process each"""

from zarcol.char import waves
from zarcol.char.cells import (LEAD, bus_levels, bus_points, control, dut, fixture_instance, netlists, options,
                               pulse_points, pwl, ramp, point_step, settle_time)
from zarcol.char.spice import CharError, header, read_table, read_values, run

STATES = ((1, 0), (0, 0), (1, 1), (0, 1))
EDGE_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGY_TABLES = EDGE_TABLES + ("rise_energy", "fall_energy")
PULL_SIEMENS = 1e-3
CAP_SLEW_NS = 0.0966
CAP_SETTLE = 2e-9
AC_HERTZ = 1e6


def empty_tables(cell, keys):
    return {key: [[None] * len(cell.loads_pf) for _ in cell.slews_ns] for key in keys}


# Static levels and leakage

def levels_deck(cell, corner, folder):
    if cell.kind == "receiver":
        return receiver_levels_deck(cell, corner, folder)
    if cell.kind == "keeper":
        return keeper_levels_deck(cell, corner, folder)
    vdd = corner["vdd"]
    lines = [header(f"{cell.name} static levels at {corner['name']}", corner), netlists(cell, folder)]
    body = "op\n"
    if cell.kind == "bias":
        lines += dut(cell)
        body += "let power = -({vdd} * i(vvdd))\n".format(vdd=vdd)
        body += 'echo "power = $&power"\n'
        for pin in cell.bias_pins:
            body += f'let level_{pin.lower()} = v({pin.lower()})\necho "{pin.lower()} = $&level_{pin.lower()}"\n'
        return "\n".join(lines) + "\n" + options() + control(body)
    for a, enb in STATES:
        tag = f"_a{a}e{enb}"
        bias = " ".join(f"{pin.lower()}{tag}" for pin in cell.bias_pins)
        lines += [
            f"Xdut{tag} a{tag} enb{tag} z{tag} {bias} vdd{tag} 0 {cell.name}",
            f"Vvdd{tag} vdd{tag} 0 {{vdd}}",
            f"Va{tag} a{tag} 0 {a * vdd}",
            f"Venb{tag} enb{tag} 0 {enb * vdd}",
            f"Vfixture{tag} fixture{tag} 0 {{vdd}}",
            fixture_instance(cell, cell.fixture[0], f"Xfixture{tag}", f"fixture{tag}", "0", tag),
        ]
        body += (f"let power{tag} = -({vdd} * i(vvdd{tag}) + {a * vdd} * i(va{tag}) + {enb * vdd} * i(venb{tag}))\n"
                 f'echo "power{tag} = $&power{tag}"\n'
                 f"let supply{tag} = -i(vvdd{tag})\n"
                 f'echo "supply{tag} = $&supply{tag}"\n'
                 f"let level{tag} = v(z{tag})\n"
                 f'echo "z{tag} = $&level{tag}"\n')
        for pin in cell.bias_pins:
            node = f"{pin.lower()}{tag}"
            body += f'let bias_{node} = v({node})\necho "{node} = $&bias_{node}"\n'
    return "\n".join(lines) + "\n" + options() + control(body)


def levels(cell, corner, folder, netlist_folder):
    """Static levels and leakage; the level of each bias net is kept under its pin's name."""
    log = run(folder, levels_deck(cell, corner, netlist_folder), "levels")
    if cell.kind == "receiver":
        return receiver_levels(cell, corner, log)
    if cell.kind == "keeper":
        return keeper_levels(cell, corner, log)
    if cell.kind == "bias":
        values = read_values(log, ["power"] + [pin.lower() for pin in cell.bias_pins])
        found = {"leakage": {"": values["power"]}, "points": 1}
        found.update({pin.lower(): values[pin.lower()] for pin in cell.bias_pins})
        return found
    names = []
    for a, enb in STATES:
        tag = f"_a{a}e{enb}"
        names += [f"power{tag}", f"supply{tag}", f"z{tag}"] + [f"{pin.lower()}{tag}" for pin in cell.bias_pins]
    values = read_values(log, names)
    high = values["z_a1e0"]
    low = values["z_a0e0"]
    swing = high - low
    if swing <= 0.05:
        raise CharError(f"{cell.name} at {corner['name']}: enabled levels {high:.4g} and {low:.4g} V give no swing")
    tail = 0.5 * (values["supply_a1e0"] + values["supply_a0e0"])
    if tail <= 0:
        raise CharError(f"{cell.name} at {corner['name']}: enabled supply current {tail:.3g} A")
    leakage = {f"{'' if a else '!'}A&{'' if enb else '!'}ENB": values[f"power_a{a}e{enb}"] for a, enb in STATES}
    found = {"high": high, "low": low, "swing": swing, "tail": tail, "leakage": leakage, "points": len(STATES)}
    found.update({pin.lower(): values[f"{pin.lower()}_a1e0"] for pin in cell.bias_pins})
    return found


# A to Z, both edges in one transient

def _edges(slew_ns, settle):
    first = LEAD
    second = first + ramp(slew_ns) + settle
    stop = second + ramp(slew_ns) + settle
    return first, second, stop


def data_deck(cell, corner, netlist_folder, levels_found):
    vdd = corner["vdd"]
    lines = [header(f"{cell.name} A to Z at {corner['name']}", corner), netlists(cell, netlist_folder)]
    lines += dut(cell)
    lines += ["Va a 0 pwl(0 0 1 0)", "Venb enb 0 0", "Cload z 0 1f"]
    body = ""
    for i, slew in enumerate(cell.slews_ns):
        for j, load in enumerate(cell.loads_pf):
            settle, tau = settle_time(levels_found, load)
            step = point_step(cell, tau)
            first, second, stop = _edges(slew, settle)
            body += f"alter @va[pwl] = {pwl(pulse_points(vdd, False, (first, second), slew))}\n"
            body += f"alter cload = {load * 1e-12:.6e}\n"
            body += f"tran {step:.3e} {stop:.6e} 0 {step:.3e}\n"
            body += f"wrdata point_{i}_{j}.txt v(a) v(z) i(vvdd)\ndestroy all\n"
    return "\n".join(lines) + "\n" + options() + control(body)


def load_energy(load_pf, vdd, rising):
    """C VDD^2 of the load, charged to the rising edge as timing tools count it for every net.

    A PFSCL bus draws no net charge for its load from the supply, so its internal energy comes out
    negative and the tool's total matches the supply's.
    """
    return load_pf * 1e-12 * vdd * vdd if rising else 0.0


def energy(times, power, begin, stop, settle):
    """Supply energy of one edge less the static power, taken as the mean before and after it."""
    before = waves.average(times, power, max(times[0], begin - 0.5 * LEAD), begin)
    after = waves.average(times, power, stop - 0.5 * settle, stop)
    static = 0.5 * (before + after)
    return waves.integral(times, power, begin, stop) - static * (stop - begin)


def measure_data(cell, corner, folder, levels_found, log):
    vdd = corner["vdd"]
    tables = empty_tables(cell, ENERGY_TABLES)
    for i, slew in enumerate(cell.slews_ns):
        for j, load in enumerate(cell.loads_pf):
            settle, tau = settle_time(levels_found, load)
            first, second, stop = _edges(slew, settle)
            data = read_table(folder / f"point_{i}_{j}.txt", ["v(a)", "v(z)", "i(vvdd)"])
            times, a, z = data["time"], data["v(a)"], data["v(z)"]
            power = [-vdd * current for current in data["i(vvdd)"]]
            for sense, begin, end, rising in (("rise", first, second, True), ("fall", second, stop, False)):
                found = waves.edge(times, z, begin, tau, end)
                if found["rising"] != rising:
                    raise CharError(f"{cell.name} point {i},{j}: Z moves the wrong way after A's {sense}")
                start = waves.input_time(times, a, vdd, rising, begin)
                tables[f"cell_{sense}"][i][j] = found["time"] - start
                tables[f"{sense}_transition"][i][j] = found["slew"]
                used = energy(times, power, begin, end, settle)
                tables[f"{sense}_energy"][i][j] = used - load_energy(load, vdd, rising)
    return tables


# ENB to Z enable, each direction from a long-disabled state, because the tail's source node
# keeps charge for nanoseconds after a disable and would speed up a second enable

def enable_times(slew_ns, settle):
    first = 0.3e-9
    return {"release": (0.05e-9, 0.1e-9), "first": first, "stop": first + ramp(slew_ns) + settle}


def enable_deck(cell, corner, netlist_folder, levels_found):
    vdd = corner["vdd"]
    lines = [header(f"{cell.name} ENB to Z enable at {corner['name']}", corner), netlists(cell, netlist_folder)]
    lines += dut(cell)
    lines += ["Va a 0 pwl(0 0 1 0)", "Venb enb 0 pwl(0 0 1 0)", "Cload z 0 1f",
              "Vpull0 pull0 0 pwl(0 0 1 0)", "Vpull1 pull1 0 pwl(0 0 1 0)",
              "Bpull z 0 i=v(pull0)*v(z)+v(pull1)*(v(z)-{vdd})"]
    body = ""
    for i, slew in enumerate(cell.slews_ns):
        for j, load in enumerate(cell.loads_pf):
            settle, tau = settle_time(levels_found, load)
            step = point_step(cell, tau)
            when = enable_times(slew, settle)
            enb = pulse_points(vdd, True, (when["first"],), slew)
            pull = [(0.0, PULL_SIEMENS), (when["release"][0], PULL_SIEMENS), (when["release"][1], 0.0)]
            off = [(0.0, 0.0)]

            # Rise: A high, Z pulled to VSS; fall: A low, Z pulled to VDD
            for sense, a, pull0, pull1 in (("rise", vdd, pull, off), ("fall", 0.0, off, pull)):
                body += f"alter @va[pwl] = {pwl([(0.0, a)])}\n"
                body += f"alter @venb[pwl] = {pwl(enb)}\n"
                body += f"alter @vpull0[pwl] = {pwl(pull0)}\n"
                body += f"alter @vpull1[pwl] = {pwl(pull1)}\n"
                body += f"alter cload = {load * 1e-12:.6e}\n"
                body += f"tran {step:.3e} {when['stop']:.6e} 0 {step:.3e}\n"
                body += f"wrdata point_{i}_{j}_{sense}.txt v(enb) v(z) i(vvdd)\ndestroy all\n"
    return "\n".join(lines) + "\n" + options() + control(body)


def measure_enable(cell, corner, folder, levels_found, log):
    vdd = corner["vdd"]
    tables = empty_tables(cell, ENERGY_TABLES)
    for i, slew in enumerate(cell.slews_ns):
        for j, load in enumerate(cell.loads_pf):
            settle, tau = settle_time(levels_found, load)
            when = enable_times(slew, settle)
            for sense, rising in (("rise", True), ("fall", False)):
                data = read_table(folder / f"point_{i}_{j}_{sense}.txt", ["v(enb)", "v(z)", "i(vvdd)"])
                times, enb, z = data["time"], data["v(enb)"], data["v(z)"]
                power = [-vdd * current for current in data["i(vvdd)"]]
                found = waves.edge(times, z, when["first"], tau, when["stop"])
                if found["rising"] != rising:
                    raise CharError(f"point {i},{j}: Z moves the wrong way on enable ({sense})")
                start = waves.input_time(times, enb, vdd, False, when["first"])
                tables[f"cell_{sense}"][i][j] = found["time"] - start
                tables[f"{sense}_transition"][i][j] = found["slew"]
                used = enable_energy(times, power, when["first"], start, when["stop"], settle)
                tables[f"{sense}_energy"][i][j] = used - load_energy(load, vdd, rising)
    return tables


def enable_energy(times, power, begin, crossing, stop, settle):
    """Supply energy of an enable edge less the disabled leakage up to the input's crossing and the
    enabled static power after it."""
    before = waves.average(times, power, 0.5 * begin, begin)
    after = waves.average(times, power, stop - 0.5 * settle, stop)
    return waves.integral(times, power, begin, stop) - before * (crossing - begin) - after * (stop - crossing)


# ENB to Z disable: a resistor of the load's size pulls Z towards the other bus level, and the
# delay is taken where Z has moved a tenth of the way

DISABLE_SHARE = 0.1


def disable_times(slew_ns, levels_found, load_pf):
    edge = ramp(slew_ns)
    settle, _ = settle_time(levels_found, load_pf)
    first = 0.3e-9
    second = first + edge + settle
    third = second + settle
    fourth = third + edge + settle
    stop = fourth + edge + settle
    return {"first": first, "second": second, "third": third, "fourth": fourth, "stop": stop}


def disable_deck(cell, corner, netlist_folder, levels_found):
    vdd = corner["vdd"]
    lines = [header(f"{cell.name} ENB to Z disable at {corner['name']}", corner), netlists(cell, netlist_folder)]
    lines += dut(cell)
    resistance = levels_found["swing"] / levels_found["tail"]
    lines += ["Va a 0 pwl(0 0 1 0)", "Venb enb 0 pwl(0 0 1 0)", "Vtarget target 0 pwl(0 0 1 0)",
              f"Rpull z target {resistance:.6g}", "Cload z 0 1f"]
    low = levels_found["high"] - levels_found["swing"]
    body = ""
    for i, slew in enumerate(cell.slews_ns):
        for j, load in enumerate(cell.loads_pf):
            when = disable_times(slew, levels_found, load)
            step = point_step(cell, settle_time(levels_found, load)[1])
            edge = ramp(slew)

            # 1 to Z against a pull to the low level, then 0 to Z against a pull to the high level
            a = [(0.0, vdd), (when["second"], vdd), (when["second"] + edge, 0.0)]
            enb = pulse_points(vdd, False, (when["first"], when["third"], when["fourth"]), slew)
            target = [(0.0, low), (when["second"], low), (when["second"] + edge, levels_found["high"])]
            body += f"alter @va[pwl] = {pwl(a)}\n"
            body += f"alter @venb[pwl] = {pwl(enb)}\n"
            body += f"alter @vtarget[pwl] = {pwl(target)}\n"
            body += f"alter cload = {load * 1e-12:.6e}\n"
            body += f"tran {step:.3e} {when['stop']:.6e} 0 {step:.3e}\n"
            body += f"wrdata point_{i}_{j}.txt v(enb) v(z)\ndestroy all\n"
    return "\n".join(lines) + "\n" + options() + control(body)


def measure_disable(cell, corner, folder, levels_found, log):
    vdd = corner["vdd"]
    tables = empty_tables(cell, EDGE_TABLES)
    for i, slew in enumerate(cell.slews_ns):
        for j, load in enumerate(cell.loads_pf):
            when = disable_times(slew, levels_found, load)
            _, tau = settle_time(levels_found, load)
            data = read_table(folder / f"point_{i}_{j}.txt", ["v(enb)", "v(z)"])
            times, enb, z = data["time"], data["v(enb)"], data["v(z)"]
            for sense, begin, end, rising in (("fall", when["first"], when["second"], False),
                                              ("rise", when["fourth"], when["stop"], True)):
                start = waves.input_time(times, enb, vdd, True, begin)
                found = waves.edge(times, z, begin, tau, end)
                if found["rising"] != rising:
                    raise CharError(f"point {i},{j}: Z moves the wrong way after a disable ({sense})")
                level = found["start"] + DISABLE_SHARE * (found["end"] - found["start"])
                tables[f"cell_{sense}"][i][j] = waves.crossing(times, z, level, rising, begin, end) - start
                tables[f"{sense}_transition"][i][j] = found["slew"]
    return tables


# Pin capacitance: charge over swing on the inputs and on Z with the driver off; bias pins by AC

def capacitance_cases(cell, levels_found, vdd):
    """(pin, side pins, low level, high level) for each charge run."""
    cases = []
    for pin in cell.inputs:
        other = [name for name in cell.inputs if name != pin][0]
        for side in (0, 1):
            cases.append((pin, {other: side}, 0.0, vdd))
    for side in (0, 1):
        cases.append((cell.output, {"A": side, "ENB": 1}, levels_found["low"], levels_found["high"]))
    return cases


def capacitance_deck(cell, corner, netlist_folder, levels_found):
    vdd = corner["vdd"]
    lines = [header(f"{cell.name} pin capacitance at {corner['name']}", corner), netlists(cell, netlist_folder)]
    body = ""
    edge = ramp(CAP_SLEW_NS)
    if cell.kind != "bias":
        lines += dut(cell)
        lines += ["Va a 0 pwl(0 0 1 0)", "Venb enb 0 pwl(0 0 1 0)", "Vz zsource 0 pwl(0 0 1 0)", "Rz z zsource 1e12"]
        for index, (pin, sides, low, high) in enumerate(capacitance_cases(cell, levels_found, vdd)):
            first = LEAD
            second = first + edge + CAP_SETTLE
            stop = second + edge + CAP_SETTLE
            waves_by_pin = {name: [(0.0, value * vdd)] for name, value in sides.items()}
            waves_by_pin[pin] = [(0.0, low), (first, low), (first + edge, high), (second, high), (second + edge, low)]
            for name in ("A", "ENB"):
                body += f"alter @v{name.lower()}[pwl] = {pwl(waves_by_pin.get(name, [(0.0, 0.0)]))}\n"

            # Open Z through 1 Tohm in the input runs, and drive it through 1 ohm in its own
            if pin == cell.output:
                body += f"alter @vz[pwl] = {pwl(waves_by_pin[pin])}\nalter rz = 1\n"
            else:
                body += "alter rz = 1e12\n"
            body += f"tran {cell.step:.3e} {stop:.6e} 0 {cell.step:.3e}\n"
            source = "i(vz)" if pin == cell.output else f"i(v{pin.lower()})"
            body += f"wrdata charge_{index}.txt v({pin.lower()}) {source}\ndestroy all\n"

    if cell.kind == "bias":
        lines += ["Vvdd vdd 0 {vdd}", "Vvss vss 0 0"]
    extra, ac = bias_ac(cell, levels_found, {"A": 0.0, "ENB": 0.0} if cell.kind != "bias" else {})
    return "\n".join(lines + extra) + "\n" + options() + control(body + ac)


def bias_ac(cell, levels_found, held):
    """Small-signal capacitance of each bias pin at its operating point, one copy of the cell per pin.

    The inputs are held at the given levels, another bias input at its level, and the bias cell's
    other outputs are left to the cell.
    """
    lines = []
    body = f"ac lin 1 {AC_HERTZ:.3e} {AC_HERTZ:.3e}\n"
    for index, pin in enumerate(cell.bias_pins):
        nodes = {port: f"{port.lower()}_ac{index}" for port in cell.ports if port not in ("VDD", "VSS")}
        nodes.update(VDD="vdd", VSS="vss")
        lines.append(f"Xac{index} {' '.join(nodes[port] for port in cell.ports)} {cell.name}")
        lines.append(f"Vbiasac{index} {nodes[pin]} 0 dc {levels_found[pin.lower()]:.6g} ac 1")
        lines += [f"V{name.lower()}ac{index} {nodes[name]} 0 {value:.6g}" for name, value in held.items()]
        if cell.kind != "bias":
            for other in cell.bias_pins:
                if other != pin:
                    lines.append(f"Vholdac{index}{other.lower()} {nodes[other]} 0 {levels_found[other.lower()]:.6g}")
        body += (f"let capacitance{index} = imag(-i(vbiasac{index})) / (2 * pi * {AC_HERTZ:.3e})\n"
                 f'echo "bias_capacitance_{pin.lower()} = $&capacitance{index}"\n')
    return lines, body


def measure_capacitance(cell, corner, folder, levels_found, log):
    vdd = corner["vdd"]
    names = [f"bias_capacitance_{pin.lower()}" for pin in cell.bias_pins]
    values = read_values(log, names)
    results = {pin: {"small_signal": [values[name]]} for pin, name in zip(cell.bias_pins, names)}
    if cell.kind == "bias":
        return results
    edge = ramp(CAP_SLEW_NS)
    for index, (pin, sides, low, high) in enumerate(capacitance_cases(cell, levels_found, vdd)):
        source = "i(vz)" if pin == cell.output else f"i(v{pin.lower()})"
        data = read_table(folder / f"charge_{index}.txt", [f"v({pin.lower()})", source])
        times, current = data["time"], data[source]
        first = LEAD
        second = first + edge + CAP_SETTLE
        stop = second + edge + CAP_SETTLE
        offset = waves.average(times, current, 0.5 * LEAD, first)
        for sense, begin, end in (("rise", first, second), ("fall", second, stop)):
            charge = waves.integral(times, current, begin, end) - offset * (end - begin)
            value = abs(charge) / (high - low)
            results.setdefault(pin, {}).setdefault(sense, []).append(value)
    return results


# Receiver: static levels with A at either bus level. The receiver draws a static current, so its
# leakage is its whole static supply power.

RAIL_SHARE = 0.005
RX_STATES = (1, 0)


def receiver_levels_deck(cell, corner, folder):
    vdd = corner["vdd"]
    levels = dict(zip((0, 1), bus_levels(vdd)))
    lines = [header(f"{cell.name} static levels at {corner['name']}", corner), netlists(cell, folder)]
    body = "op\n"
    for a in RX_STATES:
        tag = f"_a{a}"
        bias = " ".join(f"{pin.lower()}{tag}" for pin in cell.bias_pins)
        lines += [
            f"Xdut{tag} a{tag} y{tag} {bias} vdd{tag} 0 {cell.name}",
            f"Vvdd{tag} vdd{tag} 0 {{vdd}}",
            f"Va{tag} a{tag} 0 {levels[a]:.6g}",
            f"Vfixture{tag} fixture{tag} 0 {{vdd}}",
            fixture_instance(cell, cell.fixture[0], f"Xfixture{tag}", f"fixture{tag}", "0", tag),
        ]
        body += (f"let power{tag} = -({vdd} * i(vvdd{tag}) + {levels[a]:.6g} * i(va{tag}))\n"
                 f'echo "power{tag} = $&power{tag}"\n'
                 f"let supply{tag} = -i(vvdd{tag})\n"
                 f'echo "supply{tag} = $&supply{tag}"\n'
                 f"let level{tag} = v(y{tag})\n"
                 f'echo "y{tag} = $&level{tag}"\n')
        for pin in cell.bias_pins:
            node = f"{pin.lower()}{tag}"
            body += f'let bias_{node} = v({node})\necho "{node} = $&bias_{node}"\n'
    return "\n".join(lines) + "\n" + options() + control(body)


def receiver_levels(cell, corner, log):
    """Supply power and Y in either state; the bias levels are kept from the state with A high."""
    vdd = corner["vdd"]
    names = []
    for a in RX_STATES:
        tag = f"_a{a}"
        names += [f"power{tag}", f"supply{tag}", f"y{tag}"] + [f"{pin.lower()}{tag}" for pin in cell.bias_pins]
    values = read_values(log, names)
    for a in RX_STATES:
        level, rail = values[f"y_a{a}"], a * vdd
        if abs(level - rail) > RAIL_SHARE * vdd:
            raise CharError(f"{cell.name} at {corner['name']}: Y is {level:.4g} V with A {'high' if a else 'low'}, "
                            f"not within {RAIL_SHARE * 100:g} percent of the supply of {rail:g} V")
        if values[f"supply_a{a}"] <= 0:
            raise CharError(f"{cell.name} at {corner['name']}: supply current {values[f'supply_a{a}']:.3g} A "
                            f"with A {'high' if a else 'low'}")
    low, high = bus_levels(vdd)
    found = {"leakage": {"A": values["power_a1"], "!A": values["power_a0"]},
             "supply": {"A": values["supply_a1"], "!A": values["supply_a0"]},
             "bus_low": low, "bus_high": high, "points": len(RX_STATES)}
    found.update({pin.lower(): values[f"{pin.lower()}_a1"] for pin in cell.bias_pins})
    return found


# Receiver: A to Y, each edge between the bus levels in a transient of its own from an operating
# point. The fall as the second edge of one transient came out up to 105 ps earlier at the slow
# corner on the extracted netlist than from a steady state, which is where signoff's arcs check
# starts an edge. The window
# after an edge gives the comparator 4 ns and the output inverter eight time constants of a
# 5 kohm pull on the load; the inverter's pull is about 5.1 kohm at the slow corner.

RX_SETTLE = 4e-9
RX_OHMS = 5e3
RX_OWN = 5e-15
RX_TAUS = 8
RX_EDGES = (("rise", True), ("fall", False))

# A 2.5 ps step gave a 43.7 ps fall slew on 1 fF at the fast corner, a 20 ps step 46.2 ps and a
# 10 ps step 44.6 ps, so loads under 10 fF take at most 10 ps
LIGHT_LOAD_PF = 0.01
LIGHT_STEP = 10e-12


def receiver_times(slew_ns, load_pf):
    """Start of A's edge and end of the window."""
    return LEAD, LEAD + ramp(slew_ns) + RX_SETTLE + RX_TAUS * RX_OHMS * (load_pf * 1e-12 + RX_OWN)


def receiver_step(cell, load_pf):
    return min(cell.step, LIGHT_STEP) if load_pf < LIGHT_LOAD_PF else cell.step


def receiver_deck(cell, corner, netlist_folder, levels_found):
    vdd = corner["vdd"]
    low, _ = bus_levels(vdd)
    lines = [header(f"{cell.name} A to Y at {corner['name']}", corner), netlists(cell, netlist_folder)]
    lines += dut(cell)
    lines += [f"Va a 0 pwl(0 {low:.6g} 1 {low:.6g})", "Cload y 0 1f"]
    body = ""
    for i, slew in enumerate(cell.slews_ns):
        for j, load in enumerate(cell.loads_pf):
            step = receiver_step(cell, load)
            first, stop = receiver_times(slew, load)
            for sense, rising in RX_EDGES:
                body += f"alter @va[pwl] = {pwl(bus_points(vdd, not rising, (first,), slew))}\n"
                body += f"alter cload = {load * 1e-12:.6e}\n"
                body += f"tran {step:.3e} {stop:.6e} 0 {step:.3e}\n"
                body += f"wrdata point_{i}_{j}_{sense}.txt v(a) v(y)\ndestroy all\n"
    return "\n".join(lines) + "\n" + options() + control(body)


def measure_receiver(cell, corner, folder, levels_found, log):
    """Delays from A at mid-swing of the bus levels to Y at half the supply."""
    vdd = corner["vdd"]
    low, high = bus_levels(vdd)
    tables = empty_tables(cell, EDGE_TABLES)
    for i, slew in enumerate(cell.slews_ns):
        for j, load in enumerate(cell.loads_pf):
            first, stop = receiver_times(slew, load)
            for sense, rising in RX_EDGES:
                data = read_table(folder / f"point_{i}_{j}_{sense}.txt", ["v(a)", "v(y)"])
                times, a, y = data["time"], data["v(a)"], data["v(y)"]
                try:
                    found = waves.rail_edge(times, y, vdd, rising, first, stop, RAIL_SHARE)
                except CharError as error:
                    raise CharError(f"point {i},{j}, Y after A's {sense}: {error}") from None
                start = waves.crossing(times, a, 0.5 * (low + high), rising, first)
                tables[f"cell_{sense}"][i][j] = found["time"] - start
                tables[f"{sense}_transition"][i][j] = found["slew"]
    return tables


# Receiver: A's charge over the bus swing, with Y unloaded, and its bias pins by AC

def receiver_capacitance_times():
    edge = ramp(CAP_SLEW_NS)
    first = LEAD
    second = first + edge + RX_SETTLE
    return first, second, second + edge + RX_SETTLE


def receiver_capacitance_deck(cell, corner, netlist_folder, levels_found):
    vdd = corner["vdd"]
    low, high = bus_levels(vdd)
    first, second, stop = receiver_capacitance_times()
    lines = [header(f"{cell.name} pin capacitance at {corner['name']}", corner), netlists(cell, netlist_folder)]
    lines += dut(cell)
    lines.append(f"Va a 0 pwl(0 {low:.6g} 1 {low:.6g})")
    body = f"alter @va[pwl] = {pwl(bus_points(vdd, False, (first, second), CAP_SLEW_NS))}\n"
    body += f"tran {cell.step:.3e} {stop:.6e} 0 {cell.step:.3e}\n"
    body += "wrdata charge_0.txt v(a) i(va)\ndestroy all\n"
    extra, ac = bias_ac(cell, levels_found, {"A": high})
    return "\n".join(lines + extra) + "\n" + options() + control(body + ac)


def measure_receiver_capacitance(cell, corner, folder, levels_found, log):
    low, high = bus_levels(corner["vdd"])
    names = [f"bias_capacitance_{pin.lower()}" for pin in cell.bias_pins]
    values = read_values(log, names)
    results = {pin: {"small_signal": [values[name]]} for pin, name in zip(cell.bias_pins, names)}
    data = read_table(folder / "charge_0.txt", ["v(a)", "i(va)"])
    times, current = data["time"], data["i(va)"]
    first, second, stop = receiver_capacitance_times()
    offset = waves.average(times, current, 0.5 * LEAD, first)
    results["A"] = {}
    for sense, begin, end in (("rise", first, second), ("fall", second, stop)):
        charge = waves.integral(times, current, begin, end) - offset * (end - begin)
        results["A"][sense] = [abs(charge) / (high - low)]
    return results


# Keeper: supply power with Z held at either bus level

KEEP_STATES = (1, 0)


def keeper_levels_deck(cell, corner, folder):
    levels = dict(zip((0, 1), bus_levels(corner["vdd"])))
    lines = [header(f"{cell.name} static levels at {corner['name']}", corner), netlists(cell, folder)]
    body = "op\n"
    for z in KEEP_STATES:
        tag = f"_z{z}"
        lines += [f"Xdut{tag} z{tag} vdd{tag} 0 {cell.name}", f"Vvdd{tag} vdd{tag} 0 {{vdd}}",
                  f"Vz{tag} z{tag} 0 {levels[z]:.6g}"]
        body += (f"let power{tag} = -({corner['vdd']} * i(vvdd{tag}))\n"
                 f'echo "power{tag} = $&power{tag}"\n'
                 f"let pull{tag} = i(vz{tag})\n"
                 f'echo "pull{tag} = $&pull{tag}"\n')
    return "\n".join(lines) + "\n" + options() + control(body)


def keeper_levels(cell, corner, log):
    """Supply power with Z high and low, and the current that the keeper pushes into Z."""
    values = read_values(log, [f"{name}_z{z}" for z in KEEP_STATES for name in ("power", "pull")])
    if values["pull_z0"] <= 0:
        raise CharError(f"{cell.name} at {corner['name']}: the keeper pushes {values['pull_z0']:.3g} A into Z "
                        "at the bus low level, so it does not pull up")
    low, high = bus_levels(corner["vdd"])
    return {"leakage": {"Z": values["power_z1"], "!Z": values["power_z0"]},
            "pull": {"Z": values["pull_z1"], "!Z": values["pull_z0"]},
            "bus_low": low, "bus_high": high, "points": len(KEEP_STATES)}


# Keeper: Z's charge over the bus swing. The keeper's own DC current at each level of Z is taken
# from a DC sweep and left out, because at the low level it passes about as much charge in a
# nanosecond as the capacitance takes on the whole swing. The node between the two devices follows
# Z through a long channel, so each edge gets 16 ns: at the slow corner rise and fall then agreed
# within 0.1 percent, and after 2 ns they were 10 percent apart.

KEEP_SWEEP_STEPS = 40
KEEP_SETTLE = 16e-9
SWEEP_ROUNDING = 1e-3


def keeper_capacitance_times():
    edge = ramp(CAP_SLEW_NS)
    first = LEAD
    second = first + edge + KEEP_SETTLE
    return first, second, second + edge + KEEP_SETTLE


def keeper_capacitance_deck(cell, corner, netlist_folder, levels_found):
    vdd = corner["vdd"]
    low, high = bus_levels(vdd)
    first, second, stop = keeper_capacitance_times()
    lines = [header(f"{cell.name} pin capacitance at {corner['name']}", corner), netlists(cell, netlist_folder)]
    lines += dut(cell)
    lines.append(f"Vz z 0 dc {low:.6g} pwl(0 {low:.6g} 1 {low:.6g})")
    body = f"dc vz {low:.6g} {high:.6g} {(high - low) / KEEP_SWEEP_STEPS:.6g}\n"
    body += "wrdata sweep.txt i(vz)\ndestroy all\n"
    body += f"alter @vz[pwl] = {pwl(bus_points(vdd, False, (first, second), CAP_SLEW_NS))}\n"
    body += f"tran {cell.step:.3e} {stop:.6e} 0 {cell.step:.3e}\n"
    body += "wrdata charge.txt v(z) i(vz)\ndestroy all\n"
    return "\n".join(lines) + "\n" + options() + control(body)


def static_current(volts, amps, level):
    """DC current of the sweep at a level, by linear interpolation; the level must lie in the sweep."""
    if level < volts[0] - SWEEP_ROUNDING or level > volts[-1] + SWEEP_ROUNDING:
        raise CharError(f"{level:.4g} V lies outside the DC sweep from {volts[0]:.4g} to {volts[-1]:.4g} V")
    level = min(max(level, volts[0]), volts[-1])
    return waves.value_at(volts, amps, level)


def measure_keeper_capacitance(cell, corner, folder, levels_found, log):
    low, high = bus_levels(corner["vdd"])
    sweep = read_table(folder / "sweep.txt", ["i(vz)"], scale="v-sweep")
    volts, amps = sweep["v-sweep"], sweep["i(vz)"]
    if any(later <= earlier for earlier, later in zip(volts, volts[1:])):
        raise CharError(f"the DC sweep in {folder / 'sweep.txt'} does not rise step by step")
    if volts[0] > low + SWEEP_ROUNDING or volts[-1] < high - SWEEP_ROUNDING:
        raise CharError(f"the DC sweep runs from {volts[0]:.4g} to {volts[-1]:.4g} V, not over the bus levels "
                        f"{low:.4g} to {high:.4g} V")
    data = read_table(folder / "charge.txt", ["v(z)", "i(vz)"])
    times = data["time"]
    current = [total - static_current(volts, amps, level) for total, level in zip(data["i(vz)"], data["v(z)"])]
    first, second, stop = keeper_capacitance_times()
    results = {"Z": {}}
    for sense, begin, end in (("rise", first, second), ("fall", second, stop)):
        results["Z"][sense] = [abs(waves.integral(times, current, begin, end)) / (high - low)]
    return results


def plan(cell):
    """(name, deck builder, measurement, points) of each arc after the static levels."""
    slews, loads = len(cell.slews_ns), len(cell.loads_pf)
    if cell.kind == "bias":
        return [("capacitance", capacitance_deck, measure_capacitance, len(cell.bias_pins))]
    if cell.kind == "receiver":
        return [
            ("a_y", receiver_deck, measure_receiver, 2 * slews * loads),
            ("capacitance", receiver_capacitance_deck, measure_receiver_capacitance, 1 + len(cell.bias_pins)),
        ]
    if cell.kind == "keeper":
        return [("capacitance", keeper_capacitance_deck, measure_keeper_capacitance, 2)]
    return [
        ("a_z", data_deck, measure_data, slews * loads),
        ("enable", enable_deck, measure_enable, 2 * slews * loads),
        ("disable", disable_deck, measure_disable, slews * loads),
        ("capacitance", capacitance_deck, measure_capacitance, 2 * len(cell.inputs) + 2 + len(cell.bias_pins)),
    ]
