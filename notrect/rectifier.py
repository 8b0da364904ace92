import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from notrect import halfbridge, measure, spice, trim
from notrect.measure import MeasureError
from notrect.spice import ROOT, SimulationError

FREQUENCY = 2.1e6
PERIOD = 1 / FREQUENCY
SOURCE_OHM = 1.65e3
LOAD_OHM = 2.4e3
STORE_F = 10e-9
# close to the settled VREC at every corner (0.382 to 0.387 vpk), so the settled runs need fewer cycles
PRECHARGE_RATIO = 0.385
# the trim keeps its own start, since its reading on the flat top of VREC against code moves with it
TRIM_PRECHARGE_RATIO = 0.39

TRIM_TEMP = 27.0
TRIM_VPK = 4.2
TRIM_CYCLES = 30
TRIM_WINDOW = 20
# the legs' shift grows with absolute temperature while the offset it cancels does not, so the held code is
# stepped one code later than the best reading
TRIM_LATER_STEPS = 1

SETTLE_FIRST = 40
SETTLE_CHUNK = 10
SETTLE_LIMIT = 400
SETTLE_TOLERANCE = 0.2e-3
MEASURE_CYCLES = 20

STARTUP_LIMIT = 250e-6
STARTUP_AFTER = 5
ACTIVE_MIN_VREC = 0.5
STARTUP_WAVES = ["v(vrec)", "v(xdut.g1)", "v(xdut.g2)"]
GATES = {"g1": "v(xdut.g1)", "g2": "v(xdut.g2)"}

# reverse current of a switch held low, with its terminal at vss, that makes a long gate-low stretch a hazard
HAZARD_CURRENT = 10e-6
HAZARD_SWEEP_TOP = 1.8
HAZARD_SWEEP_STEP = 0.005

STEP = "0.5n"
MAX_STEP = "1n"

WAVES = ["v(ac1)", "v(ac2)", "v(vrec)", "i(vimeas)", "v(xdut.g1)", "v(xdut.g2)"]

# comparator and buffer supply of each half in the macro's flat extraction
HALF_NETS = {
    "a": {"prefixes": ("xcompa_",), "nets": ("outa",), "gates": ("outa", "xbufa_mid")},
    "b": {"prefixes": ("xcompb_",), "nets": ("outb",), "gates": ("outb", "xbufb_mid")},
}
SUPPLY_NETS = {"a": {"ref": "vrec", "sense": "ac1"}, "b": {"ref": "vrec", "sense": "ac2"}}
SUPPLY_WAVES = [f"i_comp_{half}_{supply}" for half in "ab" for supply in ("ref", "sense")]


def bits(code):
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code} out of range")
    return ["vrec_m" if code >> bit & 1 else "vss_m" for bit in range(4)]


def defines(netlist, cell, depth=4):
    """Whether the netlist that signoff hands over already holds the cell, such as the macro's extraction."""
    text = Path(netlist).read_text(errors="replace")
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}\s", re.IGNORECASE | re.MULTILINE)
    if pattern.search(text):
        return True
    if depth == 0:
        return False
    for included in re.findall(r"^\s*\.include\s+\"?([^\"\s]+)\"?", text, re.IGNORECASE | re.MULTILINE):
        path = Path(netlist).parent / included
        if defines(path, cell, depth - 1):
            return True
    return False


def subcircuit(netlist, cell, depth=4):
    """Element lines of the cell's .subckt in the netlist or a file it includes, continuations joined."""
    text = Path(netlist).read_text(errors="replace")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if body is None and keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            body = []
        elif body is not None and keyword == ".ends":
            return body
        elif body is not None and not keyword.startswith("*"):
            body.append(line)
    if body is not None:
        raise SimulationError(f"{netlist}: .subckt {cell} has no .ends")
    if depth > 0:
        for included in re.findall(r"^\s*\.include\s+\"?([^\"\s]+)\"?", text, re.IGNORECASE | re.MULTILINE):
            found = subcircuit(Path(netlist).parent / included, cell, depth - 1)
            if found is not None:
                return found
    return None


def supply_devices(lines, half):
    """Transistors of one half's comparator and buffer whose drain or source is VREC or the half's terminal.

    Each is (instance, model, drain, source), the supply nets named by their role (ref, sense) or None.
    The netlist must be flat, as the macro's extraction is, since the halves are told apart by net names.
    """
    nets = HALF_NETS[half]
    roles = {net: role for role, net in SUPPLY_NETS[half].items()}
    devices = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[0][:1].lower() != "x" or "fet" not in words[5]:
            continue
        drain, gate, source, bulk = (word.lower() for word in words[1:5])
        terminals = (drain, gate, source, bulk)
        ours = (any(net.startswith(nets["prefixes"]) or net in nets["nets"] for net in terminals)
                or gate in nets["gates"])
        if ours and (drain in roles or source in roles):
            devices.append((words[0].lower(), words[5].lower(), roles.get(drain), roles.get(source)))
    if not devices:
        raise SimulationError(f"no device of half {half}'s comparator on its supply (is the macro flat?)")
    return devices


def supply_control(devices_by_half, instance="xdut"):
    """Saved vectors and the let lines that sum each half's supply current, positive when drawn.

    The kit's transistor is a subcircuit around one device m..., and m= on the instance scales its id.
    ngspice gives id and vds in the device's own sense, so the current into a p-channel drain is
    -id sign(vds), into an n-channel drain +id sign(vds), and into the source the negative of that.
    """
    saved = []
    lets = []
    for half, devices in devices_by_half.items():
        for role in SUPPLY_NETS[half]:
            name = f"i_comp_{half}_{role}"
            lets.append(f"let {name} = 0 * time")
            for device, model, drain, source in devices:
                vector = f"@m.{instance}.{device}.m{model}"
                into_drain = f"{vector}[id] * {vector}[vds] / (abs({vector}[vds]) + 1e-12)"
                sign = -1 if "pfet" in model else 1
                if drain == role:
                    lets.append(f"let {name} = {name} {'+' if sign > 0 else '-'} {into_drain}")
                if source == role:
                    lets.append(f"let {name} = {name} {'-' if sign > 0 else '+'} {into_drain}")
        for device, model, _, _ in devices:
            saved += [f"@m.{instance}.{device}.m{model}[id]", f"@m.{instance}.{device}.m{model}[vds]"]
    return saved, lets


def circuit(corner, code_a, code_b, vpk, temp=None, precharge=None, pins=None):
    """Macro, routes, piezo source and load; pins, when given, name the eight trim nets instead of codes."""
    pins = bits(code_a) + bits(code_b) if pins is None else list(pins)
    lines = [
        f"notrect rectifier, {corner.label}",
        f".include {corner.header}",
    ]
    if temp is not None:
        # trim runs at 27 C whatever the corner's temperature
        lines.append(f".temp {temp:g}")
    lines.append(f".include {corner.netlist}")
    if not defines(corner.netlist, "notrect"):
        lines.append(f".include {ROOT / 'circuits' / 'notrect.spice'}")
    lines += [
        f".include {ROOT / 'circuits' / 'notrect_wires.spice'}",
        "",
        "* macro and its routes",
        "xroutes ac1 ac2 vrec 0 ac1_m ac2_m vrec_m vss_m notrect_routes",
        "xdut ac1_m ac2_m vrec_m vss_m " + " ".join(pins) + " notrect",
        "",
        "* piezo source",
        f"vsrc src ac2 sin(0 {vpk:g} {FREQUENCY:g})",
        f"rsrc src ac1_s {SOURCE_OHM:g}",
        "vimeas ac1_s ac1 0",
        "",
        "* storage and load",
        f"cstore vrec 0 {STORE_F:g}",
        f"rload vrec 0 {LOAD_OHM:g}",
    ]
    if precharge is not None:
        lines.append(f".ic v(vrec)={precharge:.6g}")
    return lines


def control(body):
    return [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *body,
        ".endc",
        ".end",
        "",
    ]


@dataclass
class Figures:
    code_a: int
    code_b: int
    vrec_v: float
    pce_pct: float
    vce_pct: float
    reverse_pct: float
    p_out_uw: float
    cycles: int
    turn_ons: tuple
    turn_off_ns: tuple
    turn_off_mean_ns: tuple
    gate_high_v: tuple
    supply_ua: dict


class Bench:
    def __init__(self, corner, max_step=MAX_STEP):
        self.corner = corner
        self.max_step = max_step
        self.runs = 0

    def _name(self, kind):
        self.runs += 1
        return f"{self.runs:02d}_{kind}"

    def settled(self, code_a, code_b, vpk=None, temp=None, supply=False):
        """Precharged run at held codes, extended in chunks until VREC settles."""
        vpk = self.corner.vpk if vpk is None else vpk
        name = self._name(f"settle_{code_a}_{code_b}")
        waves = f"{name}.dat"
        saved, lets, columns = [], [], list(WAVES)
        if supply:
            lines = subcircuit(self.corner.netlist, "notrect")
            if lines is None:
                raise SimulationError(f"{self.corner.netlist}: no .subckt notrect")
            saved, lets = supply_control({half: supply_devices(lines, half) for half in "ab"})
            columns += SUPPLY_WAVES
        body = [
            "save " + " ".join(WAVES + saved),
            f"let cycles = {SETTLE_FIRST}",
            f"stop when time > {SETTLE_FIRST * PERIOD:.6e}",
            f"tran {STEP} {SETTLE_LIMIT * PERIOD:.6e} 0 {self.max_step} ",
            f"while cycles < {SETTLE_LIMIT}",
            f"  let t_new = (cycles - {SETTLE_CHUNK}) * {PERIOD:.9e}",
            f"  let t_old = (cycles - {2 * SETTLE_CHUNK}) * {PERIOD:.9e}",
            f"  let t_end = cycles * {PERIOD:.9e}",
            "  meas tran v_new avg v(vrec) from=$&t_new to=$&t_end",
            "  meas tran v_old avg v(vrec) from=$&t_old to=$&t_new",
            f"  if abs(v_new - v_old) < {SETTLE_TOLERANCE * 0.9:g}",
            "    break",
            "  end",
            f"  let cycles = cycles + {SETTLE_CHUNK}",
            "  let t_stop = cycles * " + f"{PERIOD:.9e}",
            "  delete all",
            "  stop when time > $&t_stop",
            "  resume",
            "end",
            *lets,
            f"wrdata {waves} " + " ".join(columns),
        ]
        deck = circuit(self.corner, code_a, code_b, vpk, temp, PRECHARGE_RATIO * vpk) + control(body)
        spice.run("\n".join(deck), self.corner.folder, name)
        data = measure.read_wrdata(self.corner.folder / waves, columns)
        return self._figures(data, code_a, code_b, supply)

    def _figures(self, data, code_a, code_b, supply=False):
        time = data["time"]
        vrec = data["v(vrec)"]
        v_ac = data["v(ac1)"] - data["v(ac2)"]
        i_ac = data["i(vimeas)"]
        cycles = int(round(time[-1] / PERIOD))
        delta = measure.settling(time, vrec, PERIOD, MEASURE_CYCLES // 2)
        if delta >= SETTLE_TOLERANCE:
            raise SimulationError(
                f"VREC not settled within {SETTLE_LIMIT} cycles at codes {code_a}/{code_b}: "
                f"halves differ by {delta * 1e3:.3f} mV"
            )
        start, end = measure.window(time, PERIOD, MEASURE_CYCLES)

        # switch a carries the source current while ac1 is high, switch b its negative
        turn_ons = []
        lateness = []
        means = []
        gate_high = []
        for gate, current in (("v(xdut.g1)", i_ac), ("v(xdut.g2)", -i_ac)):
            turn_ons += measure.turn_ons_per_cycle(time, data[gate], vrec, PERIOD, start, end)
            found = measure.conductions(time, data[gate], vrec, current, PERIOD / 2, start, end)
            late = [conduction.lateness for conduction in found]
            lateness += late
            means.append(float(np.mean(late)) * 1e9)
            gate_high.append(max(conduction.gate_high for conduction in found))

        supply_ua = {}
        if supply:
            for column in SUPPLY_WAVES:
                supply_ua[column] = measure.mean(time, data[column], start, end) * 1e6
        return Figures(
            code_a=code_a,
            code_b=code_b,
            vrec_v=measure.mean(time, vrec, start, end),
            pce_pct=measure.pce_pct(time, v_ac, i_ac, vrec, LOAD_OHM, STORE_F, start, end),
            vce_pct=measure.vce_pct(time, v_ac, vrec, start, end),
            reverse_pct=measure.reverse_pct(time, v_ac, i_ac, start, end),
            p_out_uw=measure.output_power(time, vrec, LOAD_OHM, STORE_F, start, end) * 1e6,
            cycles=cycles,
            turn_ons=(min(turn_ons), max(turn_ons)),
            turn_off_ns=(min(lateness) * 1e9, max(lateness) * 1e9),
            turn_off_mean_ns=tuple(means),
            gate_high_v=tuple(gate_high),
            supply_ua=supply_ua,
        )

    def read_vrec(self, code_a, code_b):
        """One trim evaluation: the common precharged state, a fixed window, mean VREC."""
        name = self._name(f"trim_{code_a}_{code_b}")
        waves = f"{name}.dat"
        body = [
            "save v(vrec)",
            f"tran {STEP} {TRIM_CYCLES * PERIOD:.6e} 0 {self.max_step}",
            f"wrdata {waves} v(vrec)",
        ]
        deck = circuit(self.corner, code_a, code_b, TRIM_VPK, TRIM_TEMP, TRIM_PRECHARGE_RATIO * TRIM_VPK)
        spice.run("\n".join(deck + control(body)), self.corner.folder, name)
        data = measure.read_wrdata(self.corner.folder / waves, ["v(vrec)"])
        start, end = measure.window(data["time"], PERIOD, TRIM_WINDOW)
        return measure.mean(data["time"], data["v(vrec)"], start, end)

    def trim(self):
        return trim.search(self.read_vrec, later_steps=TRIM_LATER_STEPS)

    def startup(self, code_a, code_b, v_stop, limit=STARTUP_LIMIT):
        """From zero charge on every node until VREC passes v_stop, then a few periods more."""
        name = self._name(f"startup_{code_a}_{code_b}")
        waves = f"{name}.dat"
        body = [
            "save " + " ".join(STARTUP_WAVES),
            f"stop when v(vrec) > {v_stop:.6g}",
            f"tran {STEP} {limit:.6e} 0 {self.max_step} uic",
            "if time[length(time) - 1] < " + f"{limit * 0.999:.6e}",
            f"  let t_stop = time[length(time) - 1] + {STARTUP_AFTER * PERIOD:.6e}",
            "  delete all",
            "  stop when time > $&t_stop",
            "  resume",
            "end",
            f"wrdata {waves} " + " ".join(STARTUP_WAVES),
        ]
        deck = circuit(self.corner, code_a, code_b, self.corner.vpk) + control(body)
        spice.run("\n".join(deck), self.corner.folder, name)
        return measure.read_wrdata(self.corner.folder / waves, STARTUP_WAVES)

    def hazard_vrec(self):
        """VREC at which a switch with its gate at vss passes HAZARD_CURRENT into its terminal held at vss."""
        name = self._name("hazard")
        waves = f"{name}.dat"
        deck = [
            f"notrect switch with its gate low, {self.corner.label}",
            f".include {self.corner.header}",
            f".include {self.corner.netlist}",
            "",
            "* ac1 held at vss as mn1 holds it, mp2 off",
            "vvrec vrec 0 0",
            "vac1 ac1 0 0",
            "vac2 ac2 0 0",
            "vg1 g1 0 0",
            "xbridge ac1 ac2 vrec 0 g1 vrec nw1 nw2 notrect_bridge",
            "xbias1 ac1 vrec nw1 0 notrect_bodybias",
            "xbias2 ac2 vrec nw2 0 notrect_bodybias",
        ]
        body = [
            "save i(vac1)",
            f"dc vvrec 0 {HAZARD_SWEEP_TOP:g} {HAZARD_SWEEP_STEP:g}",
            f"wrdata {waves} i(vac1)",
        ]
        spice.run("\n".join(deck + control(body)), self.corner.folder, name)
        data = measure.read_wrdata(self.corner.folder / waves, ["i(vac1)"], scale="v-sweep")
        try:
            return measure.t_cross(data["v-sweep"], data["i(vac1)"], HAZARD_CURRENT)
        except MeasureError:
            raise SimulationError(
                f"the switch with its gate low passes {data['i(vac1)'].max() * 1e6:.3g} uA at most up to "
                f"{HAZARD_SWEEP_TOP:g} V, never {HAZARD_CURRENT * 1e6:g} uA"
            ) from None


def first_active_turn_on(data):
    """Earliest comparator-driven turn-on: a gate pulse shorter than half a period once VREC is up.

    A gate that sits low for longer is an unresolved comparator, not a turn-on.
    """
    time = data["time"]
    vrec = data["v(vrec)"]
    found = []
    for gate in ("v(xdut.g1)", "v(xdut.g2)"):
        offs = measure.turn_offs(time, data[gate], vrec, time[0], time[-1])
        for t_on in measure.turn_ons(time, data[gate], vrec, time[0], time[-1]):
            t_off = next((t for t in offs if t > t_on), None)
            if t_off is None or np.interp(t_on, time, vrec) < ACTIVE_MIN_VREC:
                continue
            if t_off - t_on < PERIOD / 2:
                found.append(t_on)
                break
    if not found:
        raise SimulationError("no comparator-driven turn-on during start-up")
    return min(found)


def gate_low(data):
    """Longest gate-low stretch, and the one longer than half a period that reaches the highest VREC."""
    time = data["time"]
    vrec = data["v(vrec)"]
    gates = {gate: data[column] for gate, column in GATES.items()}
    return measure.longest_gate_low(time, gates, vrec), measure.worst_gate_low(time, gates, vrec, PERIOD / 2)
