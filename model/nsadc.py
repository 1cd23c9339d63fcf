import json
import math
from dataclasses import asdict, dataclass, fields, replace

import numpy as np

BITS = 10
BOLTZMANN = 1.380649e-23
UNIT_CAP = 6.3e-15            # 2 um x 2 um cap_cmim with its perimeter
ARRAY_UNITS = 2 ** BITS       # 512 down to 1, and the dummy
OFFSET_UNITS = 0.247          # offset pair's difference, from cdac_offset (0.1236 LSB) on the drawn DAC at tt
COMMON_MODE = 0.6             # V, input common mode
NOISE_SOURCES = ("sampling", "c2", "c3", "comparator")

# MISMATCH
# The kit's compact models for ngspice, MIM capacitor cap_cmim with mismatch: relative sigma
# of 1 % over the square root of the area in um^2.
CMIM_MISMATCH = 0.01
DAC_UNIT_AREA = 4.0
# The pair's difference (1.15 um x 2.025 um less 1.15 um x 1.15 um) spreads as a single
# capacitor of this area would.
OFFSET_CAP_AREA = 0.25
LOOP_UNIT_AREA = 27.43 ** 2
C2_UNITS = 2
C3_UNITS = 6


def lsb(vref):
    return 2.0 * vref / 2 ** BITS


def ideal_code(vin, vref):
    return 2 ** (BITS - 1) + np.asarray(vin, dtype=float) / lsb(vref)


def pole(p, b, g):
    return p - (1.0 - p) * b * g


def mid_step_lsb(params):
    """DAC step from D = 511 to 512 in LSB of the sampled input."""
    steps = params.bit_step
    return float((steps[BITS - 1] - np.sum(steps[:BITS - 1])) / (params.input_gain * lsb(params.vref)))


@dataclass
class Parameters:
    vref: float
    temperature_c: float
    input_gain: float               # u per volt of differential input
    dac_zero: float                 # V, u at D = 0 with zero input
    bit_step: np.ndarray            # V, fall of u when bit k is set, k = 0..9
    b: float                        # C1/(C1 + C2)
    p: float                        # C3/(C2 + C3)
    g: float                        # integrator weight, with its sign
    retention: float = 1.0          # part of C3's difference kept over a conversion
    comparator_noise: float = 0.0   # V rms at u, each decision
    comparator_offset: float = 0.0  # V at u
    c1: float = 6.8e-12             # F a side, top plates with parasitics
    c2: float = 2.27e-12
    c3: float = 6.8e-12

    def __post_init__(self):
        try:
            steps = np.array(self.bit_step, dtype=float)
        except (TypeError, ValueError) as err:
            raise ValueError(f"bit_step is not a list of numbers ({err})") from err
        if steps.shape != (BITS,):
            raise ValueError(f"bit_step needs {BITS} values, got shape {steps.shape}")
        self.bit_step = steps
        for field in fields(self):
            if field.name == "bit_step":
                continue
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise ValueError(f"{field.name} is not a number: {value!r}")
            setattr(self, field.name, float(value))
        values = [getattr(self, f.name) for f in fields(self) if f.name != "bit_step"]
        if not (np.all(np.isfinite(steps)) and all(math.isfinite(v) for v in values)):
            raise ValueError("parameters hold a value that is not finite")
        for name in ("vref", "input_gain", "c1", "c2", "c3"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")
        if self.comparator_noise < 0:
            raise ValueError("comparator_noise must not be negative")

    def to_json(self):
        data = asdict(self)
        data["bit_step"] = [float(v) for v in self.bit_step]
        return json.dumps(data, indent=2)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except json.JSONDecodeError as err:
            raise ValueError(f"parameters are not valid JSON ({err})") from err
        if not isinstance(data, dict):
            raise ValueError("parameters JSON is not an object")

        # Defaults serve the code only: a file must give every field, so a bench that
        # forgot one never runs silently without it.
        names = [f.name for f in fields(cls)]
        missing = [n for n in names if n not in data]
        unknown = [n for n in data if n not in names]
        if missing:
            raise ValueError(f"parameters JSON misses {', '.join(missing)}")
        if unknown:
            raise ValueError(f"parameters JSON has unknown fields {', '.join(unknown)}")
        return cls(**data)


@dataclass
class Record:
    codes: np.ndarray
    u_final: np.ndarray       # V, top-plate difference after the last decision
    x: np.ndarray             # V, C3 difference used by the conversion
    e: np.ndarray             # LSB, u_final + g x
    dac: np.ndarray           # LSB, the code weighted by the DAC's own steps
    vin: np.ndarray
    vref: float


def ideal_parameters(vref=0.8, temperature_c=27.0):
    c1 = 6.8e-12
    gain = ARRAY_UNITS * UNIT_CAP / c1
    step = gain * lsb(vref)
    return Parameters(
        vref=vref,
        temperature_c=temperature_c,
        input_gain=gain,
        dac_zero=step * (2 ** (BITS - 1) + OFFSET_UNITS / 2),
        bit_step=step * 2.0 ** np.arange(BITS),
        b=0.75,
        p=0.75,
        g=4.0,
        c1=c1,
        c2=2.27e-12,
        c3=6.8e-12,
    )


def draw_mismatch(params, rng):
    unit = UNIT_CAP
    weights = 2.0 ** np.arange(BITS)
    parasitic = params.c1 - (ARRAY_UNITS + OFFSET_UNITS) * unit
    if parasitic < 0:
        raise ValueError("c1 is smaller than the DAC array it holds")

    # DAC arrays, p side and n side
    def side():
        spread = CMIM_MISMATCH / np.sqrt(DAC_UNIT_AREA * weights)
        bits = weights * unit * (1 + rng.normal(size=BITS) * spread)
        dummy = unit * (1 + rng.normal() * CMIM_MISMATCH / np.sqrt(DAC_UNIT_AREA))
        offset = OFFSET_UNITS * unit * (1 + rng.normal() * CMIM_MISMATCH / np.sqrt(OFFSET_CAP_AREA))
        total = bits.sum() + dummy + offset + parasitic
        return bits, dummy, offset, total

    bits_p, dummy_p, offset_p, total_p = side()
    bits_n, dummy_n, offset_n, total_n = side()

    # Every ratio is taken to the drawn total of its own side, and scales the given value.
    nominal_ratio = weights * unit / params.c1
    nominal_gain = ARRAY_UNITS * unit / params.c1
    step_ratio = (bits_p / total_p + bits_n / total_n) / (2 * nominal_ratio)
    gain_p = (bits_p.sum() + dummy_p) / total_p
    gain_n = (bits_n.sum() + dummy_n) / total_n
    gain_ratio = (gain_p + gain_n) / (2 * nominal_gain)
    zero_ratio = ((bits_n.sum() + dummy_n + offset_n) / total_n
                  / ((ARRAY_UNITS + OFFSET_UNITS) * unit / params.c1))

    # The sides' unequal input gains turn the input common mode into an offset.
    common_mode = COMMON_MODE * (gain_p - gain_n) * params.input_gain / nominal_gain

    # C2 and C3 units, both sides
    def loop_cap(count, nominal):
        spread = CMIM_MISMATCH / np.sqrt(LOOP_UNIT_AREA)
        return nominal / count * np.sum(1 + rng.normal(size=count) * spread)

    c2_p, c2_n = loop_cap(C2_UNITS, params.c2), loop_cap(C2_UNITS, params.c2)
    c3_p, c3_n = loop_cap(C3_UNITS, params.c3), loop_cap(C3_UNITS, params.c3)
    b_nominal = params.c1 / (params.c1 + params.c2)
    p_nominal = params.c3 / (params.c2 + params.c3)
    b_drawn = (total_p / (total_p + c2_p) + total_n / (total_n + c2_n)) / 2
    p_drawn = (c3_p / (c2_p + c3_p) + c3_n / (c2_n + c3_n)) / 2

    return replace(
        params,
        input_gain=params.input_gain * gain_ratio,
        dac_zero=params.dac_zero * zero_ratio + common_mode,
        bit_step=params.bit_step * step_ratio,
        b=params.b * b_drawn / b_nominal,
        p=params.p * p_drawn / p_nominal,
        c1=(total_p + total_n) / 2,
        c2=(c2_p + c2_n) / 2,
        c3=(c3_p + c3_n) / 2,
    )


def noise_sigmas(params):
    """Differential rms of each switch's kT/C, V."""
    kt = BOLTZMANN * (params.temperature_c + 273.15)
    c1, c2, c3 = params.c1, params.c2, params.c3

    # A switch that opens between two floating capacitors leaves kT times their series
    # capacitance as charge, so the one that is kept sees kT C_other / (C (C + C_other)),
    # not kT / (C + C_other). The top plates sample against driven bottom plates (kT/C1).
    return {
        "sampling": math.sqrt(2 * kt / c1),
        "ns0": math.sqrt(2 * kt * c1 / (c2 * (c1 + c2))),
        "clear": math.sqrt(2 * kt / c2),
        "ns1": math.sqrt(2 * kt * c2 / (c3 * (c2 + c3))),
    }


def _noise_set(noise):
    if noise is True:
        return set(NOISE_SOURCES)
    if noise is False or noise is None:
        return set()
    chosen = set(noise)
    unknown = chosen - set(NOISE_SOURCES)
    if unknown:
        raise ValueError(f"unknown noise sources {sorted(unknown)}; known are {NOISE_SOURCES}")
    return chosen


def _noise_draws(params, count, rng, sources):
    sigma = noise_sigmas(params)
    zeros = np.zeros(count)

    def draw(name, scale):
        if name in sources and scale > 0:
            return rng.normal(size=count) * scale
        return zeros

    draws = {
        "sampling": draw("sampling", sigma["sampling"]),
        "ns0": draw("c2", sigma["ns0"]),
        "clear": draw("c2", sigma["clear"]),
        "ns1": draw("c3", sigma["ns1"]),
    }
    if "comparator" in sources and params.comparator_noise > 0:
        draws["decision"] = rng.normal(size=(count, BITS)) * params.comparator_noise
    else:
        draws["decision"] = np.zeros((count, BITS))
    return draws


def _checked_input(vin, noise, rng):
    vin = np.asarray(vin, dtype=float)
    if vin.ndim != 1 or vin.size == 0:
        raise ValueError("vin must be a non-empty 1-D array, one value a conversion")
    if not np.all(np.isfinite(vin)):
        raise ValueError("vin holds a value that is not finite")
    sources = _noise_set(noise)
    if sources and rng is None:
        raise ValueError("noise needs a seeded numpy Generator as rng")
    return vin, sources


def _record(params, codes, u_final, x, vin):
    step = params.input_gain * lsb(params.vref)
    codes = np.asarray(codes, dtype=int)
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    return Record(
        codes=codes,
        u_final=u_final,
        x=x,
        e=(u_final + params.g * x) / step,
        dac=bits @ params.bit_step / step,
        vin=vin.copy(),
        vref=params.vref,
    )


def simulate(params, vin, rng=None, noise=True):
    vin, sources = _checked_input(vin, noise, rng)
    count = vin.size
    draws = _noise_draws(params, count, rng, sources)
    sampling = draws["sampling"].tolist()
    ns0 = draws["ns0"].tolist()
    clear = draws["clear"].tolist()
    ns1 = draws["ns1"].tolist()
    decision = draws["decision"].tolist()

    gain, zero = params.input_gain, params.dac_zero
    b, p, g, retention = params.b, params.p, params.g, params.retention
    offset = params.comparator_offset
    steps = [float(params.bit_step[k]) for k in range(BITS - 1, -1, -1)]
    bit_values = [1 << k for k in range(BITS - 1, -1, -1)]
    inputs = vin.tolist()
    codes = [0] * count
    residues = [0.0] * count
    integrated = [0.0] * count
    x = 0.0
    v2 = 0.0
    for n in range(count):
        # ns1, then C3's loss over the conversion and the C2 clear
        x = (p * x + (1 - p) * v2 + ns1[n]) * retention
        v2 = clear[n]

        # sampling and the ten decisions
        u = gain * inputs[n] + zero + sampling[n]
        level = u + g * x + offset
        code = 0
        noise_row = decision[n]
        for k in range(BITS):
            trial = level - steps[k]
            if trial + noise_row[k] > 0:
                level = trial
                code += bit_values[k]
        u_final = level - g * x - offset

        # ns0
        v2 = b * u_final + (1 - b) * v2 + ns0[n]
        codes[n] = code
        residues[n] = u_final
        integrated[n] = x

    return _record(params, codes, np.array(residues), np.array(integrated), vin)


def integrator_states(params, vin, codes):
    """The integrator state x of simulate(), without noise, driven by given codes.

    With the converter's own codes it repeats simulate().x. Given another converter's
    codes it follows that converter's residues, so a code that one loop decides a
    conversion before the other does not count as an error of the integrator.
    """
    vin = np.asarray(vin, dtype=float)
    codes = np.asarray(codes)
    if vin.ndim != 1 or vin.size == 0 or codes.shape != vin.shape:
        raise ValueError(f"{codes.size} codes for {vin.size} inputs")
    if not np.all((codes >= 0) & (codes < 2 ** BITS) & (codes == np.round(codes))):
        raise ValueError("codes must be integers from 0 to 1023")
    bits = (codes.astype(int)[:, None] >> np.arange(BITS)) & 1
    residues = params.input_gain * vin + params.dac_zero - bits @ params.bit_step

    states = np.zeros(vin.size)
    x = 0.0
    v2 = 0.0
    for n in range(vin.size):
        x = (params.p * x + (1 - params.p) * v2) * params.retention
        states[n] = x
        v2 = params.b * residues[n]
    return states
