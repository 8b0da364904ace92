from dataclasses import dataclass

import numpy as np

from notrect import measure, spice, trim
from notrect.spice import ROOT, SimulationError

FREQUENCY = 2.1e6
PERIOD = 1 / FREQUENCY
SOURCE_OHM = 1.65e3
LOAD_OHM = 2.4e3
STORE_F = 10e-9
PRECHARGE_RATIO = 0.39

TRIM_TEMP = 27.0
TRIM_VPK = 4.2
TRIM_CYCLES = 30
TRIM_WINDOW = 20
# the best reading sits on a flat top and can be a code that turns off early, and the legs' shift grows
# with absolute temperature while the offset it cancels does not, so the held code is stepped one later
TRIM_LATER_STEPS = 1

SETTLE_FIRST = 40
SETTLE_CHUNK = 10
SETTLE_LIMIT = 400
SETTLE_TOLERANCE = 0.2e-3
MEASURE_CYCLES = 20

STARTUP_LIMIT = 250e-6
STARTUP_AFTER = 5
ACTIVE_MIN_VREC = 0.5

STEP = "0.5n"
MAX_STEP = "1n"

WAVES = ["v(ac1)", "v(ac2)", "v(vrec)", "i(vimeas)", "v(xdut.g1)", "v(xdut.g2)"]


def bits(code):
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code} out of range")
    return ["vrec_m" if code >> bit & 1 else "vss_m" for bit in range(4)]


def circuit(corner, code_a, code_b, vpk, temp=None, precharge=None):
    lines = [
        f"notrect rectifier, {corner.label}",
        f".include {corner.header}",
    ]
    if temp is not None:
        # trim runs at 27 C whatever the corner's temperature
        lines.append(f".temp {temp:g}")
    lines += [
        f".include {corner.netlist}",
        f".include {ROOT / 'circuits' / 'notrect.spice'}",
        f".include {ROOT / 'circuits' / 'notrect_wires.spice'}",
        "",
        "* macro and its routes",
        "xroutes ac1 ac2 vrec 0 ac1_m ac2_m vrec_m vss_m notrect_routes",
        "xdut ac1_m ac2_m vrec_m vss_m " + " ".join(bits(code_a) + bits(code_b)) + " notrect",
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


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.runs = 0

    def _name(self, kind):
        self.runs += 1
        return f"{self.runs:02d}_{kind}"

    def settled(self, code_a, code_b, vpk=None, temp=None):
        """Precharged run at held codes, extended in chunks until VREC settles."""
        vpk = self.corner.vpk if vpk is None else vpk
        name = self._name(f"settle_{code_a}_{code_b}")
        waves = f"{name}.dat"
        body = [
            "save " + " ".join(WAVES),
            f"let cycles = {SETTLE_FIRST}",
            f"stop when time > {SETTLE_FIRST * PERIOD:.6e}",
            f"tran {STEP} {SETTLE_LIMIT * PERIOD:.6e} 0 {MAX_STEP} ",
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
            f"wrdata {waves} " + " ".join(WAVES),
        ]
        deck = circuit(self.corner, code_a, code_b, vpk, temp, PRECHARGE_RATIO * vpk) + control(body)
        spice.run("\n".join(deck), self.corner.folder, name)
        data = measure.read_wrdata(self.corner.folder / waves, WAVES)
        return self._figures(data, code_a, code_b)

    def _figures(self, data, code_a, code_b):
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
        for gate, current in (("v(xdut.g1)", i_ac), ("v(xdut.g2)", -i_ac)):
            turn_ons += measure.turn_ons_per_cycle(time, data[gate], vrec, PERIOD, start, end)
            lateness += measure.turn_off_vs_zero_current(time, data[gate], vrec, current, start, end)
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
        )

    def read_vrec(self, code_a, code_b):
        """One trim evaluation: the common precharged state, a fixed window, mean VREC."""
        name = self._name(f"trim_{code_a}_{code_b}")
        waves = f"{name}.dat"
        body = [
            "save v(vrec)",
            f"tran {STEP} {TRIM_CYCLES * PERIOD:.6e} 0 {MAX_STEP}",
            f"wrdata {waves} v(vrec)",
        ]
        deck = circuit(self.corner, code_a, code_b, TRIM_VPK, TRIM_TEMP, PRECHARGE_RATIO * TRIM_VPK)
        spice.run("\n".join(deck + control(body)), self.corner.folder, name)
        data = measure.read_wrdata(self.corner.folder / waves, ["v(vrec)"])
        start, end = measure.window(data["time"], PERIOD, TRIM_WINDOW)
        return measure.mean(data["time"], data["v(vrec)"], start, end)

    def trim(self):
        return trim.search(self.read_vrec, later_steps=TRIM_LATER_STEPS)

    def startup(self, code_a, code_b, v_final):
        """From zero charge on every node until VREC passes 90% of the settled value."""
        name = self._name(f"startup_{code_a}_{code_b}")
        waves = f"{name}.dat"
        target = 0.9 * v_final
        body = [
            "save v(vrec) v(xdut.g1) v(xdut.g2)",
            f"stop when v(vrec) > {target:.6g}",
            f"tran {STEP} {STARTUP_LIMIT:.6e} 0 {MAX_STEP} uic",
            "if time[length(time) - 1] < " + f"{STARTUP_LIMIT * 0.999:.6e}",
            f"  let t_stop = time[length(time) - 1] + {STARTUP_AFTER * PERIOD:.6e}",
            "  delete all",
            "  stop when time > $&t_stop",
            "  resume",
            "end",
            f"wrdata {waves} v(vrec) v(xdut.g1) v(xdut.g2)",
        ]
        deck = circuit(self.corner, code_a, code_b, self.corner.vpk) + control(body)
        spice.run("\n".join(deck), self.corner.folder, name)
        return measure.read_wrdata(self.corner.folder / waves, ["v(vrec)", "v(xdut.g1)", "v(xdut.g2)"])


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
