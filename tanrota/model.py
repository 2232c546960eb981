# ---------------------------------------------------------------------------
# model.py  error model of the reference, from block simulations
# ---------------------------------------------------------------------------

import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import record, trim


def project_file(relative):
    return Path(__file__).resolve().parent.parent / relative


FORMAT        = "tanrota-model 1"
TRIM_TEMP_C   = record.TRIM_TEMP_C
TRIM_VDD_V    = record.TRIM_VDD_V
YIELD_LIMIT   = 0.0075     # after trim, over temperature and supply
PARTS         = 2000
SEED          = 1
TRIM_UNITS    = 64
PHASES        = 3

KIT_MODELS = "sky130A/libs.tech/combined/continuous"

# res_xhigh_po, from the kit's equations: body per square and each head
SHEET_OHM   = 2000.0
HEAD_OHM_UM = 188.2
DELTA_L     = 0.0592
DELTA_W     = 0.056

# Emitter currents between which the Banba loop is searched, A
CURRENT_RANGE = (1e-9, 1e-4)
BISECTIONS    = 36         # 1e-9 of the log range
NEWTON_STEPS  = 12


class ModelError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

@dataclass
class Parameters:
    """Block figures at one corner, on a grid of temperature and supply.

    pnp_current holds the emitter currents of the VEB tables; veb1 and veb8
    hold one table a temperature for Q1 and for the array of eight. Each
    resistor entry is at one temperature (r1, r2a, r2b, r3 in ohm and taps,
    the fraction of R3 below tap k). Each leg entry is at one temperature and
    supply: r_b and r_top are the currents of the B and TOP positions over A,
    top_v the TOP voltage at which r_top was taken and kappa its slope per
    volt. offset_v is the amplifier's offset, B minus A, at the same point.
    """

    corner:      str
    temps:       list
    supplies:    list
    pnp_current: np.ndarray
    veb1:        np.ndarray    # [temperature, current]
    veb8:        np.ndarray
    resistors:   list          # one dict a temperature
    legs:        dict          # (temperature, supply) -> dict
    offset_v:    dict          # (temperature, supply) -> V
    sigma:       dict          # relative, or V for the offset

    def temp_index(self, temp):
        for index, value in enumerate(self.temps):
            if abs(value - temp) < 1e-6:
                return index
        raise ModelError(f"{self.corner}: no block figures at {temp} C")

    def point(self, temp, supply):
        key = (_round(temp), _round(supply))
        if key not in self.legs or key not in self.offset_v:
            raise ModelError(f"{self.corner}: no block figures at {temp} C and {supply} V")
        return self.legs[key], self.offset_v[key]


SIGMA_KEYS = ("leg", "offset", "q1", "q8", "r1", "r2a", "r2b", "base", "unit")
LEG_KEYS   = ("r_b", "r_top", "top_v", "kappa")
RES_KEYS   = ("r1", "r2a", "r2b", "r3")


def _round(value):
    return round(float(value), 6)


def _key(temp, supply):
    return f"{_round(temp):g}/{_round(supply):g}"


def _finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} is empty or not finite")
    return array


def to_json(parameters):
    return {
        "format": FORMAT,
        "corner": parameters.corner,
        "temps": [float(t) for t in parameters.temps],
        "supplies": [float(v) for v in parameters.supplies],
        "pnp_current": parameters.pnp_current.tolist(),
        "veb1": parameters.veb1.tolist(),
        "veb8": parameters.veb8.tolist(),
        "resistors": [{key: (value.tolist() if isinstance(value, np.ndarray) else value)
                       for key, value in entry.items()} for entry in parameters.resistors],
        "legs": {_key(*key): value for key, value in parameters.legs.items()},
        "offset_v": {_key(*key): value for key, value in parameters.offset_v.items()},
        "sigma": parameters.sigma,
    }


def write_parameters(path, parameters):
    Path(path).write_text(json.dumps(to_json(parameters), indent=1) + "\n")


def read_parameters(path, corner):
    """Block figures written by the model bench at the given corner."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: file not found") from None
    except (OSError, ValueError) as err:
        raise ModelError(f"{path}: cannot read ({err})") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        raise ModelError(f"{path}: not a '{FORMAT}' file")
    if data.get("corner") != corner:
        raise ModelError(f"{path}: figures of corner {data.get('corner')!r}, wanted {corner!r}")
    try:
        return _from_json(data)
    except (KeyError, TypeError, ValueError) as err:
        raise ModelError(f"{path}: {err}") from None


def _from_json(data):
    temps = [float(t) for t in _finite("temps", data["temps"])]
    supplies = [float(v) for v in _finite("supplies", data["supplies"])]
    current = _finite("pnp_current", data["pnp_current"])
    if np.any(current <= 0) or np.any(np.diff(current) <= 0):
        raise ModelError("pnp_current must rise and stay positive")
    veb1 = _finite("veb1", data["veb1"])
    veb8 = _finite("veb8", data["veb8"])
    for name, table in (("veb1", veb1), ("veb8", veb8)):
        if table.shape != (len(temps), len(current)):
            raise ModelError(f"{name} is {table.shape}, wanted {(len(temps), len(current))}")
    resistors = []
    if len(data["resistors"]) != len(temps):
        raise ModelError("one resistor entry a temperature is needed")
    for entry in data["resistors"]:
        values = {key: float(_finite(key, entry[key])) for key in RES_KEYS}
        values["taps"] = _finite("taps", entry["taps"])
        if values["taps"].shape != (TRIM_UNITS,) or np.any(np.diff(values["taps"]) <= 0):
            raise ModelError("taps must be 64 rising fractions")
        resistors.append(values)
    legs, offsets = {}, {}
    for temp in temps:
        for supply in supplies:
            key = _key(temp, supply)
            legs[(_round(temp), _round(supply))] = {name: float(_finite(name, data["legs"][key][name]))
                                                    for name in LEG_KEYS}
            offsets[(_round(temp), _round(supply))] = float(_finite("offset_v", data["offset_v"][key]))
    sigma = {name: float(_finite(name, data["sigma"][name])) for name in SIGMA_KEYS}
    return Parameters(data["corner"], temps, supplies, current, veb1, veb8, resistors, legs, offsets, sigma)


# ---------------------------------------------------------------------------
# Mismatch from the kit's coefficients
# ---------------------------------------------------------------------------

def kit_coefficients(root=None):
    """Mismatch coefficients of the devices in the core, from the kit's models."""
    root = Path(root or Path(os.environ.get("PDK_ROOT", "")) / KIT_MODELS)
    try:
        text = (root / "models_global.spice").read_text()
        bjt = (root / "models_bjt.spice").read_text()
    except OSError as err:
        raise ModelError(f"cannot read the kit's models: {err}") from None
    found = dict(re.findall(r"^\+\s*sw_mm_(\S+)\s*=\s*([-+0-9.eE]+)", text, re.M))
    names = {"nfet": "vth0_sky130_fd_pr__nfet_01v8", "pfet_lvt": "vth0_sky130_fd_pr__pfet_01v8_lvt",
             "res": "sky130_fd_pr__res_xhigh_po", "head": "sky130_fd_pr__res_generic_po_head",
             "pnp_is": "sky130_fd_pr__pnp_05v5_W0p68L0p68_is"}
    missing = [key for key in names.values() if key not in found]
    if missing:
        raise ModelError(f"{root}: no mismatch coefficient for {', '.join(missing)}")
    coefficients = {name: float(found[key]) for name, key in names.items()}

    # The 3.4 um device scales the small PNP's coefficient.
    match = re.search(r"subckt\s+sky130_fd_pr__pnp_05v5_W3p40L3p40\b.*?mm_is\s*=\s*\{([0-9.]+)\*", bjt, re.S)
    if not match:
        raise ModelError(f"{root}: no mismatch of sky130_fd_pr__pnp_05v5_W3p40L3p40")
    coefficients["pnp_is"] *= float(match[1])
    return coefficients


def devices(cell):
    """{instance: (w, l)} of a cell's schematic."""
    return {name: (w, l) for name, (_, _, w, l) in connected_devices(cell).items()}


def connected_devices(cell):
    """{instance: (first node, second node, w, l)} of a cell's schematic."""
    text = project_file(f"ip/{cell}.spice").read_text()
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(x\S+)\s+(\S+)\s+(\S+)\s.*?\bw=([0-9.]+)\s+l=([0-9.]+)", line, re.I)
        if match:
            found[match[1].lower()] = (match[2], match[3], float(match[4]), float(match[5]))
    if not found:
        raise ModelError(f"ip/{cell}.spice: no sized devices")
    return found


def segment_sigma(coefficients, width, length):
    """Relative sigma of one res_xhigh_po; both heads share one draw."""
    weff = width - DELTA_W
    body = SHEET_OHM * (length - DELTA_L) / weff
    heads = 2 * HEAD_OHM_UM / (weff + 1.41)
    spread = math.hypot(body * coefficients["res"] / math.sqrt(width * length),
                        heads * coefficients["head"] / math.sqrt(width))
    return spread / (body + heads), body + heads


def series_sigma(coefficients, segments):
    pieces = [segment_sigma(coefficients, *size) for size in segments]
    total = sum(ohm for _, ohm in pieces)
    return math.sqrt(sum((sigma * ohm) ** 2 for sigma, ohm in pieces)) / total


def network_sigma(coefficients, units, start, end):
    """Relative sigma of the resistance from start to end of a network.

    units holds (node, node, w, l). Each unit moves the whole by its share of
    the power, (I_unit / I)^2 R_unit / R, so the branches of a parallel part
    that carry less current weigh less.
    """
    pieces = [segment_sigma(coefficients, w, l) for _, _, w, l in units]
    nodes = sorted({node for a, b, _, _ in units for node in (a, b)} - {start, end})
    index = {node: k for k, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    source = np.zeros(len(nodes))
    fixed = {start: 1.0, end: 0.0}
    for (a, b, _, _), (_, ohm) in zip(units, pieces):
        for here, there in ((a, b), (b, a)):
            if here in index:
                conductance[index[here], index[here]] += 1.0 / ohm
                if there in index:
                    conductance[index[here], index[there]] -= 1.0 / ohm
                else:
                    source[index[here]] += fixed[there] / ohm
    solved = np.linalg.solve(conductance, source) if nodes else []
    voltage = dict(fixed, **{node: solved[k] for node, k in index.items()})
    currents = [(voltage[a] - voltage[b]) / ohm for (a, b, _, _), (_, ohm) in zip(units, pieces)]
    total = sum(current for (a, _, _, _), current in zip(units, currents) if a == start) \
        - sum(current for (_, b, _, _), current in zip(units, currents) if b == start)
    shares = [current ** 2 * ohm / total for current, (_, ohm) in zip(currents, pieces)]
    return math.sqrt(sum((share * sigma) ** 2 for share, (sigma, _) in zip(shares, pieces)))


def sigmas(coefficients, leg_gm, pair_gm, load_gm):
    mirror, amp = devices("tanrota_mirror"), devices("tanrota_amp")
    network = connected_devices("tanrota_rstring")
    string, pnp = devices("tanrota_rstring"), project_file("ip/tanrota_pnp.spice").read_text()

    # a leg is two devices in series, each of two parallel halves, one long
    # device for matching
    width = mirror["xm0ua"][0] + mirror["xm0ub"][0]
    length = mirror["xm0ua"][1] + mirror["xm0la"][1]
    leg = leg_gm * coefficients["pfet_lvt"] / math.sqrt(width * length)

    pair = coefficients["nfet"] / math.sqrt(amp["xm1"][0] * amp["xm1"][1])
    load = coefficients["pfet_lvt"] / math.sqrt(amp["xm3u"][0] * (amp["xm3u"][1] + amp["xm3l"][1]))
    offset = math.sqrt(2) * math.hypot(pair, load * load_gm / pair_gm)

    def group(prefix):
        return [size for name, size in string.items() if re.fullmatch(prefix + r"\d+", name)]

    r1 = network_sigma(coefficients, [units for name, units in network.items() if name.startswith("xr1")], "B", "E8")
    arrays = len(re.findall(r"^xq2\w+", pnp, re.M))
    return {"leg": leg, "offset": offset, "q1": coefficients["pnp_is"],
            "q8": coefficients["pnp_is"] / math.sqrt(arrays),
            "r1": r1, "r2a": series_sigma(coefficients, group("xrr2a")),
            "r2b": series_sigma(coefficients, group("xrr2b")),
            "base": series_sigma(coefficients, group("xrr3b")),
            "unit": segment_sigma(coefficients, *string["xru0"])[0]}


# ---------------------------------------------------------------------------
# Mismatch draws
# ---------------------------------------------------------------------------

def no_mismatch(count=1):
    """Every mismatch term at zero, for count parts."""
    return {"leg": np.zeros((count, PHASES)), "offset": np.zeros(count), "q1": np.zeros(count),
            "q8": np.zeros(count), "r1": np.zeros(count), "r2a": np.zeros(count), "r2b": np.zeros(count),
            "base": np.zeros(count), "unit": np.zeros((count, TRIM_UNITS))}


def draw(sigma, count, seed=SEED):
    """Mismatch of count parts, every term an independent normal draw."""
    generator = np.random.default_rng(seed)
    sample = {}
    for name, zero in no_mismatch(count).items():
        sample[name] = sigma[name] * generator.standard_normal(zero.shape)
    return sample


# ---------------------------------------------------------------------------
# Banba cell
# ---------------------------------------------------------------------------

def _veb(x, table, current, area_error):
    """VEB of a device whose saturation current is off by area_error.

    x is the log of the table's currents. Interpolated in log current, and
    carried on straight beyond the table.
    """
    wanted = np.log(current / (1.0 + area_error))
    inside = np.interp(wanted, x, table)
    low = table[0] + (wanted - x[0]) * (table[1] - table[0]) / (x[1] - x[0])
    high = table[-1] + (wanted - x[-1]) * (table[-1] - table[-2]) / (x[-1] - x[-2])
    return np.where(wanted < x[0], low, np.where(wanted > x[-1], high, inside))


def _bisect(function, count):
    """Root in log current of a function that rises through zero."""
    low = np.full(count, math.log(CURRENT_RANGE[0]))
    high = np.full(count, math.log(CURRENT_RANGE[1]))
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        above = function(np.exp(middle)) > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return np.exp(0.5 * (low + high))


def _emitter_current(x, table, slope_table, area_error, resistance, voltage):
    """I such that VEB(I) + I R = voltage, by Newton steps in log current.

    The left side rises with I and bends one way only, so the steps, held to
    one decade, close in from the start at 1 uA.
    """
    log_i = np.full(np.shape(voltage), math.log(1e-6))
    for _ in range(NEWTON_STEPS):
        current = np.exp(log_i)
        error = _veb(x, table, current, area_error) + current * resistance - voltage
        slope = np.interp(log_i - np.log1p(area_error), x, slope_table) + current * resistance
        log_i = log_i - np.clip(error / slope, -math.log(10), math.log(10))
    return np.exp(log_i)


def phase_top(parameters, phase, temp, supply, sample):
    """V_TOP of one frozen phase for every part of the sample.

    Position k (A, B, TOP) holds leg (k - phase) mod 3. With the amplifier
    holding B at A plus its offset:

        V_A   = VEB1(I_E1)
        I     = (I_E1 + V_A / R2a) / (1 + d_A)
        V_B   = V_A + V_os = VEB8(I_E8) + I_E8 R1
        0     = I r_B (1 + d_B) - I_E8 - V_B / R2b
        I_TOP = I r_TOP (1 + d_TOP) (1 + kappa (V_TOP - V_TOP0))
        V_TOP = I_TOP R3
    """
    index = parameters.temp_index(temp)
    legs, offset = parameters.point(temp, supply)
    resistors = parameters.resistors[index]
    veb1, veb8 = parameters.veb1[index], parameters.veb8[index]
    x = np.log(parameters.pnp_current)
    slope8 = np.gradient(veb8, x)
    count = len(sample["offset"])

    leg = sample["leg"]
    d_a, d_b, d_top = (leg[:, (position - phase) % PHASES] for position in range(PHASES))
    r1 = resistors["r1"] * (1 + sample["r1"])
    r2a = resistors["r2a"] * (1 + sample["r2a"])
    r2b = resistors["r2b"] * (1 + sample["r2b"])
    v_os = offset + sample["offset"]

    def branch_b(i_e1):
        v_a = _veb(x, veb1, i_e1, sample["q1"])
        current = (i_e1 + v_a / r2a) / (1 + d_a)
        v_b = v_a + v_os
        i_e8 = _emitter_current(x, veb8, slope8, sample["q8"], r1, v_b)
        return current, v_b, i_e8

    def balance(i_e1):
        current, v_b, i_e8 = branch_b(i_e1)
        return current * legs["r_b"] * (1 + d_b) - i_e8 - v_b / r2b

    # Below the operating point the array of eight takes the larger share,
    # so the balance rises through zero with I_E1.
    i_e1 = _bisect(balance, count)
    current, _, _ = branch_b(i_e1)

    r3 = string_total(parameters, index, sample)
    drive = current * legs["r_top"] * (1 + d_top)
    i_top = drive * (1 - legs["kappa"] * legs["top_v"]) / (1 - drive * legs["kappa"] * r3)
    return i_top * r3


def _string_pieces(parameters, index, sample):
    resistors = parameters.resistors[index]
    taps = np.append(resistors["taps"], 1.0)
    base = resistors["r3"] * taps[0] * (1 + sample["base"])
    units = resistors["r3"] * np.diff(taps)[None, :] * (1 + sample["unit"])
    return base, units


def string_total(parameters, index, sample):
    base, units = _string_pieces(parameters, index, sample)
    return base + units.sum(axis=1)


def tap_fractions(parameters, temp, sample):
    """Fraction of V_TOP at each tap, [part, code], with the string's mismatch."""
    base, units = _string_pieces(parameters, parameters.temp_index(temp), sample)
    below = base[:, None] + np.cumsum(units, axis=1) - units
    return below / (base + units.sum(axis=1))[:, None]


def rotated_top(parameters, temp, supply, sample):
    """Mean V_TOP of the three frozen phases."""
    return sum(phase_top(parameters, phase, temp, supply, sample) for phase in range(PHASES)) / PHASES


def phase_vref(parameters, phase, temp, supply, code, sample):
    return phase_top(parameters, phase, temp, supply, sample) * tap_fractions(parameters, temp, sample)[:, code]


def rotated_vref(parameters, temp, supply, code, sample):
    """The rotated output, the mean of the three frozen phases."""
    return rotated_top(parameters, temp, supply, sample) * tap_fractions(parameters, temp, sample)[:, code]


# ---------------------------------------------------------------------------
# Spread and yield
# ---------------------------------------------------------------------------

def spread_terms(parameters, temp=TRIM_TEMP_C, supply=TRIM_VDD_V, code=trim.MID_CODE):
    """Sigma of the untrimmed rotated VREF that each mismatch term gives, V.

    Each term is the VREF shift for one sigma of every element in it, taken
    one element at a time, plus and minus, and added in power.
    """
    rows = [("", None, 0.0)]
    for name, zero in no_mismatch().items():
        for element in range(zero.shape[1] if zero.ndim > 1 else 1):
            rows += [(name, element, sign * parameters.sigma[name]) for sign in (1, -1)]
    sample = no_mismatch(len(rows))
    for row, (name, element, value) in enumerate(rows):
        if not name:
            continue
        if sample[name].ndim > 1:
            sample[name][row, element] = value
        else:
            sample[name][row] = value
    vref = rotated_vref(parameters, temp, supply, code, sample)
    power = {}
    for row, (name, _, _) in enumerate(rows):
        if name:
            power[name] = power.get(name, 0.0) + 0.5 * (vref[row] - vref[0]) ** 2
    return {name: math.sqrt(value) for name, value in power.items()}


def trimmed_code(vref_mid, vref_of_code):
    """The tester's trim of one part: the record, the code and the verify step."""
    tester = record.Record(part="model", temp_c=TRIM_TEMP_C, vdd_v=TRIM_VDD_V, code=trim.MID_CODE,
                           vref_v=float(vref_mid), clock_hz=record.CLOCK_HZ, rst_n="high", cycles=1,
                           pin=record.TRIM_PIN, buf_en="high", load_ohm=record.LOAD_MIN_OHM)
    code = trim.trim(tester)
    return trim.verify_step(code, float(vref_of_code(code)))


@dataclass
class Population:
    untrimmed_v: np.ndarray     # rotated VREF at code 32, 27 C, 1.8 V
    codes:       np.ndarray     # -1 where the part is out of trim range
    worst_error: np.ndarray     # largest |VREF / target - 1| after trim

    def yield_fraction(self, limit=YIELD_LIMIT):
        return float(np.mean((self.codes >= 0) & (self.worst_error <= limit)))


def population(parameters, count=PARTS, seed=SEED):
    """Monte Carlo of the model: each part trimmed, then judged over temperature and supply."""
    sample = draw(parameters.sigma, count, seed)
    rows = np.arange(count)

    # every code at the trim point, so that the verify step reads a table
    at_trim = (rotated_top(parameters, TRIM_TEMP_C, TRIM_VDD_V, sample)[:, None]
               * tap_fractions(parameters, TRIM_TEMP_C, sample))
    untrimmed = at_trim[:, trim.MID_CODE]
    codes = np.full(count, -1)
    for part in rows:
        try:
            codes[part] = trimmed_code(untrimmed[part], lambda code: at_trim[part, code])
        except ValueError:
            pass

    worst = np.zeros(count)
    chosen = np.maximum(codes, 0)
    for temp in parameters.temps:
        fraction = tap_fractions(parameters, temp, sample)[rows, chosen]
        for supply in parameters.supplies:
            vref = rotated_top(parameters, temp, supply, sample) * fraction
            worst = np.maximum(worst, np.abs(vref / trim.TARGET_V - 1))
    worst[codes < 0] = np.inf
    return Population(untrimmed, codes, worst)


# ---------------------------------------------------------------------------
# Rotation ripple
# ---------------------------------------------------------------------------

RIPPLE_PARTS    = 50000
RIPPLE_POINTS   = 180       # samples of one rotation cycle
RIPPLE_QUANTILE = 0.999


def staircase_ripple(levels, response):
    """Peak-to-peak ripple at the output for each part, V.

    levels holds [part, phase], the frozen-phase voltages at the selector in
    the order of rotation, each held for a third of the cycle. response holds
    the ladder's complex gain at harmonics 1 to K of the rotation frequency.
    The staircase's Fourier coefficient at harmonic k is

        c_k = sum_p v_p (exp(-j 2 pi k p / 3) - exp(-j 2 pi k (p + 1) / 3)) / (j 2 pi k)

    and the output is the DC level plus 2 Re(c_k H_k exp(j k w t)) over k;
    harmonics at multiples of three vanish.
    """
    levels = np.atleast_2d(np.asarray(levels, dtype=float))
    response = np.asarray(response, dtype=complex)
    if levels.shape[-1] != PHASES or levels.size == 0 or not np.all(np.isfinite(levels)):
        raise ModelError("ripple needs finite levels of the three phases")
    if response.ndim != 1 or response.size == 0 or not np.all(np.isfinite(response)):
        raise ModelError("ripple needs a finite ladder response at one harmonic or more")

    harmonics = np.arange(1, response.size + 1)
    phases = np.arange(PHASES)
    edges = (np.exp(-2j * np.pi * np.outer(harmonics, phases) / PHASES)
             - np.exp(-2j * np.pi * np.outer(harmonics, phases + 1) / PHASES))
    coefficients = levels @ (edges / (2j * np.pi * harmonics[:, None])).T

    time = np.arange(RIPPLE_POINTS) / RIPPLE_POINTS
    waves = np.exp(2j * np.pi * np.outer(harmonics, time))
    output = 2 * np.real((coefficients * response) @ waves)
    return output.max(axis=1) - output.min(axis=1)


def phase_levels(parameters, temp, supply, code, sample):
    """Frozen-phase VREF of every part, [part, phase]."""
    return np.stack([phase_vref(parameters, phase, temp, supply, code, sample)
                     for phase in range(PHASES)], axis=1)


def ripple_population(parameters, responses, temp, supply, count=RIPPLE_PARTS, seed=SEED):
    """Ripple of count parts at each output, from their frozen phases and the ladder.

    responses maps an output's name to its ladder response; the parts' frozen
    phases are solved once for all of them.
    """
    sample = draw(parameters.sigma, count, seed)
    levels = phase_levels(parameters, temp, supply, trim.MID_CODE, sample)
    return {name: staircase_ripple(levels, response) for name, response in responses.items()}
