"""Error and noise model of the trimmed reference.

The op-amp holds VA - VB at its offset Vos, so with the branch equations

    IA = (VBG - VA) / R2a,          VA = nA VT ln(IA / ISA + 1)
    IB = (VBG - VB) / R2b,          VB = nB VT ln(IB / ISB + 1) + IB R1
    VA - VB = Vos + (VBG - Vlevel) / A

the core gives VBG = VBE_A - Vos + (R2/R1)(dVBE - Vos), with dVBE taken at the
real current ratio and the op-amp's finite gain A about the level Vlevel at
which its offset was read. The ladder and the buffer then give

    VREF = G k(code) VBG + Vos_buffer

with G the buffer's gain (1 - 1/Abuf) and k the tap ratio. Every parameter
comes from a block bench at the same corner, at each temperature of the grid
and, for the op-amp and the buffer, at each supply.
"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
CODES = 64
MID_CODE = 32
PEAK_TO_RMS = 6.6

# working point of the core lies between these VBG values at every corner
VBG_LOW = 0.9
VBG_HIGH = 1.6
OUTER_STEPS = 60
INNER_STEPS = 70
LEAST_CURRENT = 1e-13

PERTURBATIONS = ("offset", "pnp_unit", "pnp_array", "r2a", "r2b", "r1")
NOISE_SOURCES = ("opamp", "pnp_unit", "pnp_array", "r2a", "r2b", "r1", "ladder", "buffer")


class ModelError(Exception):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def emitter_voltage(current, saturation, ideality, celsius):
    """VBE of a PNP driven at its emitter."""
    return ideality * thermal_voltage(celsius) * np.log(current / saturation + 1.0)


@dataclass(frozen=True)
class Point:
    """Core, op-amp, ladder and buffer parameters at one temperature and supply."""
    temperature: float
    supply: float
    is_unit: float
    n_unit: float
    is_array: float
    n_array: float
    r2a: float
    r2b: float
    r1: float
    offset: float
    gain: float
    level: float
    ratios: tuple
    buffer_gain: float
    buffer_offset: float


@dataclass
class Core:
    vbg: np.ndarray
    va: np.ndarray
    vb: np.ndarray
    ia: np.ndarray
    ib: np.ndarray


def branch_current(volts, resistance, saturation, ideality, celsius):
    """Current I with I R + n VT ln(I / IS + 1) = volts, by bisection on ln I."""
    volts = np.asarray(volts, dtype=float)
    low = np.full(np.broadcast(volts, resistance, saturation).shape, math.log(LEAST_CURRENT))
    high = np.log(np.maximum(volts / resistance, LEAST_CURRENT * 10))
    for _ in range(INNER_STEPS):
        middle = 0.5 * (low + high)
        current = np.exp(middle)
        excess = current * resistance + emitter_voltage(current, saturation, ideality, celsius) - volts
        low = np.where(excess < 0, middle, low)
        high = np.where(excess < 0, high, middle)
    return np.exp(0.5 * (low + high))


def core_at(point, vbg, extra):
    """Branch currents and the op-amp's input error at a given VBG."""
    t = point.temperature
    ia = branch_current(vbg - extra["pnp_unit"] - extra["r2a"], point.r2a, point.is_unit, point.n_unit, t)
    ib = branch_current(vbg - extra["pnp_array"] - extra["r1"] - extra["r2b"], point.r2b + point.r1,
                        point.is_array, point.n_array, t)
    va = emitter_voltage(ia, point.is_unit, point.n_unit, t) + extra["pnp_unit"]
    vb = emitter_voltage(ib, point.is_array, point.n_array, t) + extra["pnp_array"] + ib * point.r1 + extra["r1"]
    held = point.offset + extra["offset"] + (vbg - point.level) / point.gain
    return ia, ib, va, vb, (va - vb) - held


def solve_core(point, **perturbation):
    """Working point of the core, with optional series errors (arrays broadcast).

    offset adds to the op-amp's offset, pnp_unit and pnp_array to the two VBE,
    and r2a, r2b and r1 are voltages in series with those resistors.
    """
    unknown = set(perturbation) - set(PERTURBATIONS)
    if unknown:
        raise ModelError(f"unknown perturbation {', '.join(sorted(unknown))}")
    extra = {name: np.asarray(perturbation.get(name, 0.0), dtype=float) for name in PERTURBATIONS}
    shape = np.broadcast(*extra.values()).shape

    # Bracket the working point
    low = np.full(shape, VBG_LOW)
    high = np.full(shape, VBG_HIGH)
    if not (np.all(core_at(point, low, extra)[4] > 0) and np.all(core_at(point, high, extra)[4] < 0)):
        raise ModelError(f"no working point between {VBG_LOW} and {VBG_HIGH} V at "
                         f"{point.temperature} C and {point.supply} V")

    # Bisect on VBG, where VA - VB falls as VBG rises
    for _ in range(OUTER_STEPS):
        middle = 0.5 * (low + high)
        error = core_at(point, middle, extra)[4]
        low = np.where(error > 0, middle, low)
        high = np.where(error > 0, high, middle)
    vbg = 0.5 * (low + high)
    ia, ib, va, vb, _ = core_at(point, vbg, extra)
    return Core(vbg, va, vb, ia, ib)


def output(point, vbg, code=MID_CODE, ratio_error=0.0, buffer_offset=0.0):
    """VREF from VBG through the tap and the buffer."""
    code = np.asarray(code)
    if np.any((code < 0) | (code >= CODES)):
        raise ModelError(f"code outside 0 to {CODES - 1}")
    ratio = np.asarray(point.ratios)[code] * (1.0 + ratio_error)
    return point.buffer_gain * ratio * vbg + point.buffer_offset + buffer_offset


@dataclass
class Model:
    corner: str
    temperatures: list
    supplies: list
    blocks: dict
    noise: dict = field(default_factory=dict)

    # Parameters at one temperature and supply

    def point(self, temperature, supply):
        temps = self.temperatures
        if not temps[0] <= temperature <= temps[-1]:
            raise ModelError(f"{temperature} C is outside the model's {temps[0]} to {temps[-1]} C")
        if not self.supplies[0] <= supply <= self.supplies[-1]:
            raise ModelError(f"{supply} V is outside the model's {self.supplies[0]} to {self.supplies[-1]} V")

        def at_temperature(values):
            return np.interp(temperature, temps, values)

        def at_both(table, key):
            by_supply = [at_temperature([row[index][key] for row in table]) for index in range(len(self.supplies))]
            return float(np.interp(supply, self.supplies, by_supply))

        pnp, res = self.blocks["pnp"], self.blocks["res"]
        opamp, buffer = self.blocks["opamp"], self.blocks["buffer"]
        ladder = np.array(self.blocks["ladder"])
        return Point(
            temperature=temperature, supply=supply,
            is_unit=float(np.exp(at_temperature([math.log(row["is_unit"]) for row in pnp]))),
            n_unit=float(at_temperature([row["n_unit"] for row in pnp])),
            is_array=float(np.exp(at_temperature([math.log(row["is_array"]) for row in pnp]))),
            n_array=float(at_temperature([row["n_array"] for row in pnp])),
            r2a=float(at_temperature([row["r2a"] for row in res])),
            r2b=float(at_temperature([row["r2b"] for row in res])),
            r1=float(at_temperature([row["r1"] for row in res])),
            offset=at_both(opamp, "offset"), gain=at_both(opamp, "gain"), level=at_both(opamp, "level"),
            ratios=tuple(float(np.interp(temperature, temps, ladder[:, code])) for code in range(CODES)),
            buffer_gain=at_both(buffer, "gain"), buffer_offset=at_both(buffer, "offset"))

    def vref(self, temperature, supply, code=MID_CODE, **perturbation):
        point = self.point(temperature, supply)
        return output(point, solve_core(point, **perturbation).vbg, code)

    # Noise, 0.1 to 10 Hz

    def noise_gains(self, temperature, supply, code=MID_CODE, delta=1e-4):
        """dVREF/de of each series error, by central differences."""
        point = self.point(temperature, supply)
        gains = {}
        for name in PERTURBATIONS:
            up = output(point, solve_core(point, **{name: delta}).vbg, code)
            down = output(point, solve_core(point, **{name: -delta}).vbg, code)
            gains[name] = float((up - down) / (2 * delta))
        return gains

    def noise_rms(self, code=MID_CODE):
        """Output noise in V rms over 0.1 to 10 Hz and each source's share."""
        missing = [name for name in NOISE_SOURCES if name not in self.noise.get("rms_v", {})]
        if missing or "temperature" not in self.noise or "supply" not in self.noise:
            raise ModelError(f"the parameter file has no noise for {', '.join(missing) or 'its point'}")
        rms = self.noise["rms_v"]
        temperature, supply = self.noise["temperature"], self.noise["supply"]
        gains = self.noise_gains(temperature, supply, code)
        point = self.point(temperature, supply)
        shares = {
            "opamp": gains["offset"] * rms["opamp"],
            "pnp_unit": gains["pnp_unit"] * rms["pnp_unit"],
            "pnp_array": gains["pnp_array"] * rms["pnp_array"],
            "r2a": gains["r2a"] * rms["r2a"],
            "r2b": gains["r2b"] * rms["r2b"],
            "r1": gains["r1"] * rms["r1"],
            "ladder": point.buffer_gain * rms["ladder"],
            "buffer": rms["buffer"],
        }
        total = math.sqrt(sum(value ** 2 for value in shares.values()))
        return total, {name: abs(value) for name, value in shares.items()}

    # Parameter file

    def to_dict(self):
        return {"corner": self.corner, "temperatures": self.temperatures, "supplies": self.supplies,
                "blocks": self.blocks, "noise": self.noise}

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where} is {value!r}, not a finite number")
    return float(value)


def check(data):
    """Model from a parameter dictionary, after checking every entry."""
    try:
        temps = [finite(value, "a temperature") for value in data["temperatures"]]
        supplies = [finite(value, "a supply") for value in data["supplies"]]
        blocks = data["blocks"]
        if len(temps) < 2 or temps != sorted(set(temps)):
            raise ModelError("temperatures must rise, two at least")
        if len(supplies) < 1 or supplies != sorted(set(supplies)):
            raise ModelError("supplies must rise")

        # Check each block's table
        shapes = {"pnp": ("is_unit", "n_unit", "is_array", "n_array"), "res": ("r2a", "r2b", "r1")}
        for name, keys in shapes.items():
            if len(blocks[name]) != len(temps):
                raise ModelError(f"{name} has {len(blocks[name])} rows for {len(temps)} temperatures")
            for row in blocks[name]:
                for key in keys:
                    if finite(row[key], f"{name} {key}") <= 0:
                        raise ModelError(f"{name} {key} must be positive")
        for name, keys in {"opamp": ("offset", "gain", "level"), "buffer": ("gain", "offset")}.items():
            if len(blocks[name]) != len(temps):
                raise ModelError(f"{name} has {len(blocks[name])} rows for {len(temps)} temperatures")
            for row in blocks[name]:
                if len(row) != len(supplies):
                    raise ModelError(f"{name} has {len(row)} supplies, expected {len(supplies)}")
                for entry in row:
                    for key in keys:
                        finite(entry[key], f"{name} {key}")
        for row in blocks["opamp"]:
            if any(entry["gain"] <= 0 for entry in row):
                raise ModelError("the op-amp's gain must be positive")
        ladder = blocks["ladder"]
        if len(ladder) != len(temps) or any(len(row) != CODES for row in ladder):
            raise ModelError(f"the ladder needs {CODES} ratios at each temperature")
        for row in ladder:
            for value in row:
                if not 0 < finite(value, "a tap ratio") < 1:
                    raise ModelError("a tap ratio must lie between 0 and 1")
        noise = data.get("noise", {})
        for name, value in noise.get("rms_v", {}).items():
            finite(value, f"noise of {name}")
        return Model(str(data["corner"]), temps, supplies, blocks, noise)
    except (KeyError, TypeError, IndexError) as error:
        raise ModelError(f"the parameter file is incomplete or malformed ({error!r})") from None


def load(path):
    """Model from a parameter file written by the block benches."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} not found")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path} is not a parameter file ({error})") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path} is not a parameter file")
    return check(data)
