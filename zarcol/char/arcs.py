"""Characterisation arcs, one ngspice process each"""

from zarcol.char import waves
from zarcol.char.cells import (LEAD, control, dut, fixture_instance, netlists, options, pulse_points, pwl,
                               ramp, point_step, settle_time)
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

    # Small-signal capacitance of each bias pin at its operating point, one copy of the cell per pin.
    # The buffer's other bias inputs are held at their levels, and the bias cell's other outputs
    # are left to the cell.
    body += f"ac lin 1 {AC_HERTZ:.3e} {AC_HERTZ:.3e}\n"
    for index, pin in enumerate(cell.bias_pins):
        nodes = {port: f"{port.lower()}_ac{index}" for port in cell.ports if port not in ("VDD", "VSS")}
        nodes.update(VDD="vdd", VSS="vss")
        lines.append(f"Xac{index} {' '.join(nodes[port] for port in cell.ports)} {cell.name}")
        lines.append(f"Vbiasac{index} {nodes[pin]} 0 dc {levels_found[pin.lower()]:.6g} ac 1")
        if cell.kind != "bias":
            lines += [f"Vaac{index} {nodes['A']} 0 0", f"Venbac{index} {nodes['ENB']} 0 0"]
            for other in cell.bias_pins:
                if other != pin:
                    lines.append(f"Vholdac{index}{other.lower()} {nodes[other]} 0 {levels_found[other.lower()]:.6g}")
        body += (f"let capacitance{index} = imag(-i(vbiasac{index})) / (2 * pi * {AC_HERTZ:.3e})\n"
                 f'echo "bias_capacitance_{pin.lower()} = $&capacitance{index}"\n')
    return "\n".join(lines) + "\n" + options() + control(body)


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


def plan(cell):
    """(name, deck builder, measurement, points) of each arc after the static levels."""
    slews, loads = len(cell.slews_ns), len(cell.loads_pf)
    if cell.kind == "bias":
        return [("capacitance", capacitance_deck, measure_capacitance, len(cell.bias_pins))]
    return [
        ("a_z", data_deck, measure_data, slews * loads),
        ("enable", enable_deck, measure_enable, 2 * slews * loads),
        ("disable", disable_deck, measure_disable, slews * loads),
        ("capacitance", capacitance_deck, measure_capacitance, 2 * len(cell.inputs) + 2 + len(cell.bias_pins)),
    ]
