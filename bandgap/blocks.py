"""Block benches that give the error model its parameters."""

import math
import os
from pathlib import Path

import numpy as np

from bandgap import model
from bandgap.session import Session, SessionError

ROOT = Path(__file__).resolve().parent.parent
TEMPERATURES = (0, 10, 20, 27, 30, 40, 50, 60, 70)
SUPPLIES = (1.6, 1.8, 1.95)
NOISE_BAND = (0.1, 10)

# starting guesses, replaced by the core's own working point after the first pass
GUESS_VBG = 1.23
GUESS_CURRENT = 100e-9
WIDE_CURRENTS = (0.5, 0.7, 1.0, 1.4, 2.0)
LOCAL_CURRENTS = (0.9, 1.0, 1.1)

# level step that reads the op-amp's gain, and Newton's tolerance for microvolt offsets
LEVEL_STEP = 0.1
RELTOL = 1e-7
RESOLUTION = 50e-9
BUFFER_SPAN = 16e-3
BUFFER_STEP = 2e-3


class BlockError(Exception):
    pass


def deck(folder, name, body, levels=()):
    """A block bench deck with signoff's model header and netlist."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    includes = "\n".join(f".include {ROOT / level}" for level in levels)
    text = (ROOT / "benches" / "blocks" / body).read_text()
    path = Path(folder) / f"{name}.sp"
    path.write_text(f"{name}: block bench for the model\n{header}\n{cells}\n{includes}\n{text}\n.end\n")
    return path


def columns(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BlockError(f"{path} holds no data")
    try:
        rows = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise BlockError(f"{path} is not numeric") from None
    if rows.ndim != 2 or rows.shape[1] != len(lines[0]) or not np.isfinite(rows).all():
        raise BlockError(f"{path} is garbled")
    return rows.T


class Bench:
    """One block in its own ngspice session."""

    def __init__(self, folder, name, body, levels=()):
        self.folder = Path(folder)
        self.name = name
        path = deck(folder, name, body, levels)
        self.session = Session(path, folder, log=self.folder / f"{name}.log")
        self.session.command("set wr_singlescale")
        self.session.command("set wr_vecnames")
        self.session.command(f"option reltol={RELTOL}")
        self.temperature = None

    def at(self, temperature):
        if temperature != self.temperature:
            self.session.command(f"option temp={temperature}")
            self.temperature = temperature

    def op(self, *expressions):
        self.session.operating_point()
        return [self.session.value(expression) for expression in expressions]

    def sweep(self, command, *vectors):
        self.session.command("destroy all")
        self.session.command(command)
        path = self.folder / f"{self.name}_sweep.dat"
        if path.exists():
            path.unlink()
        self.session.command(f"wrdata {path} {' '.join(vectors)}")
        data = columns(path)
        return data[0], data[1:]

    def noise(self, output, source):
        """Input and output noise in V rms (or A rms) over the band."""
        self.session.command("destroy all")
        low, high = NOISE_BAND
        self.session.command(f"noise {output} {source} dec 10 {low} {high}")
        self.session.command("setplot noise2")
        return self.session.value("inoise_total"), self.session.value("onoise_total")

    def close(self):
        self.session.close()


def fit_emitter(currents, volts, celsius):
    """Ideality and saturation current from VBE at several emitter currents."""
    slope, intercept = np.polyfit(np.log(currents), volts, 1)
    ideality = slope / model.thermal_voltage(celsius)
    saturation = math.exp(-intercept / slope)
    if not (0.8 < ideality < 1.3 and saturation > 0):
        raise BlockError(f"PNP fit at {celsius} C gave n = {ideality:.3f}, IS = {saturation:.3g} A")
    residual = float(np.max(np.abs(np.polyval((slope, intercept), np.log(currents)) - volts)))
    return ideality, saturation, residual


def pnp_table(bench, currents_by_temperature, factors):
    rows = []
    for temperature, (unit_current, array_current) in zip(TEMPERATURES, currents_by_temperature):
        bench.at(temperature)
        unit, array = [], []
        for factor in factors:
            bench.session.command(f"alter ia dc={unit_current * factor}")
            bench.session.command(f"alter ib dc={array_current * factor}")
            volts_unit, volts_array = bench.op("v(ea)", "v(eb)")
            unit.append(volts_unit)
            array.append(volts_array)
        n_unit, is_unit, residual_unit = fit_emitter(np.array(factors) * unit_current, np.array(unit), temperature)
        n_array, is_array, residual_array = fit_emitter(np.array(factors) * array_current, np.array(array), temperature)
        rows.append({"is_unit": is_unit, "n_unit": n_unit, "is_array": is_array, "n_array": n_array,
                     "fit_residual_v": max(residual_unit, residual_array)})
    return rows


def res_table(bench, points):
    rows = []
    for temperature, (vbg, ia, ib) in zip(TEMPERATURES, points):
        bench.at(temperature)
        bench.session.command(f"alter vtop dc={vbg}")
        bench.session.command(f"alter ira dc={ia}")
        bench.session.command(f"alter irc dc={ib}")
        va, vb, vc = bench.op("v(ra)", "v(rb)", "v(rc)")
        rows.append({"r2a": (vbg - va) / ia, "r2b": (vbg - vb) / ib, "r1": (vb - vc) / ib})
    return rows


def interim(temperatures, pnp, res, ladder=None, opamp=None, buffer=None):
    """A model with an ideal op-amp and buffer, for the first passes."""
    ideal_amp = [[{"offset": 0.0, "gain": 1e12, "level": GUESS_VBG} for _ in SUPPLIES] for _ in temperatures]
    ideal_buffer = [[{"gain": 1.0, "offset": 0.0} for _ in SUPPLIES] for _ in temperatures]
    blocks = {"pnp": pnp, "res": res, "ladder": ladder or [[0.5] * model.CODES for _ in temperatures],
              "opamp": opamp or ideal_amp, "buffer": buffer or ideal_buffer}
    return model.check({"corner": "interim", "temperatures": list(temperatures),
                        "supplies": list(SUPPLIES), "blocks": blocks})


def replica_load(point, core, ladder_conductance, delta=1e-3):
    """Thevenin equivalent of the core and ladder seen from VBG."""
    t = point.temperature

    def drawn(vbg):
        ia = model.branch_current(vbg, point.r2a, point.is_unit, point.n_unit, t)
        ib = model.branch_current(vbg, point.r2b + point.r1, point.is_array, point.n_array, t)
        return float(ia + ib) + ladder_conductance * vbg

    vbg = float(core.vbg)
    conductance = (drawn(vbg + delta) - drawn(vbg - delta)) / (2 * delta)
    resistance = 1.0 / conductance
    return resistance, vbg - drawn(vbg) * resistance


def opamp_entry(bench, vbg, vb, resistance, source, feedback, noise=False):
    bench.session.command(f"alter vcm dc={vb}")
    bench.session.command(f"alter rth {resistance}")
    bench.session.command(f"alter vth dc={source}")
    bench.session.command(f"alter efb gain={-feedback}")

    # Read the input error at VBG and at a raised level for the gain
    readings = []
    for level in (vbg, vbg + LEVEL_STEP):
        bench.session.command(f"alter vlvl dc={level}")
        readings.append(bench.op("v(inp)-v(inn)", "v(out)", "v(pbias)"))
    (error, out, pbias), (raised_error, raised_out, _) = readings
    if not raised_out - out > LEVEL_STEP / 2:
        raise BlockError(f"the op-amp's output moved {raised_out - out:.4f} V for a {LEVEL_STEP} V step of its level")

    # Where the input error moves by less than Newton resolves, the gain is
    # taken at the bound that resolution sets. Its term, (VBG - level) / A,
    # is then below a microvolt anyway.
    gain = (raised_out - out) / max(raised_error - error, RESOLUTION)
    offset = error - (out - vbg) / gain

    entry = {"offset": float(offset), "gain": float(gain), "level": vbg, "pbias": pbias}
    if noise:
        bench.session.command(f"alter vlvl dc={vbg}")
        bench.op("v(out)")
        entry["noise_v"] = bench.noise("v(out)", "vd")[0]
    return entry


def core_feedback(point, vbg, delta=1e-3):
    """Fall of VA - VB for each volt that VBG rises, the op-amp's feedback factor."""
    t = point.temperature

    def difference(volts):
        ia = model.branch_current(volts, point.r2a, point.is_unit, point.n_unit, t)
        ib = model.branch_current(volts, point.r2b + point.r1, point.is_array, point.n_array, t)
        va = model.emitter_voltage(ia, point.is_unit, point.n_unit, t)
        vb = model.emitter_voltage(ib, point.is_array, point.n_array, t) + ib * point.r1
        return float(va - vb)

    return -(difference(vbg + delta) - difference(vbg - delta)) / (2 * delta)


def buffer_entry(bench, vtap, pbias, noise=False):
    bench.session.command(f"alter vpb dc={pbias}")
    sweep, (out,) = bench.sweep(f"dc vin {vtap - BUFFER_SPAN} {vtap + BUFFER_SPAN} {BUFFER_STEP}", "v(out)")
    if np.max(np.abs(out - sweep)) > 0.02:
        raise BlockError("the buffer does not follow its input")
    gain, offset = np.polyfit(sweep, out, 1)
    entry = {"gain": float(gain), "offset": float(offset)}
    if noise:
        bench.session.command(f"alter vin dc={vtap}")
        bench.op("v(out)")
        entry["noise_v"] = bench.noise("v(out)", "vin")[0]
    return entry


def characterise(folder, noise_temperature, noise_supply, report=print):
    """Run every block bench and return the model built on them."""
    temps = TEMPERATURES
    if noise_temperature not in temps or noise_supply not in SUPPLIES:
        raise BlockError(f"noise is read on the grid only, not at {noise_temperature} C and {noise_supply} V")
    benches = {}
    try:
        benches["pnp"] = Bench(folder, "pnp", "pnp.sp")
        benches["res"] = Bench(folder, "res", "res.sp")

        # Fit the PNPs widely and read the resistors at a guess
        report("blocks: PNP array and resistors, first pass")
        guess = [(GUESS_CURRENT, GUESS_CURRENT)] * len(temps)
        pnp = pnp_table(benches["pnp"], guess, WIDE_CURRENTS)
        res = res_table(benches["res"], [(GUESS_VBG, GUESS_CURRENT, GUESS_CURRENT)] * len(temps))

        # Refit both at the core's own working point
        report("blocks: PNP array and resistors at the core's working point")
        for _ in range(2):
            rough = interim(temps, pnp, res)
            cores = [model.solve_core(rough.point(t, SUPPLIES[1])) for t in temps]
            pnp = pnp_table(benches["pnp"], [(float(c.ia), float(c.ib)) for c in cores], LOCAL_CURRENTS)
            res = res_table(benches["res"], [(float(c.vbg), float(c.ia), float(c.ib)) for c in cores])
        rough = interim(temps, pnp, res)
        cores = [model.solve_core(rough.point(t, SUPPLIES[1])) for t in temps]

        # Ladder ratios at every code
        report("blocks: trim ladder")
        benches["ladder"] = Bench(folder, "ladder", "ladder.sp")
        ladder, conductances = [], []
        for temperature, core in zip(temps, cores):
            bench = benches["ladder"]
            bench.at(temperature)
            bench.session.command(f"alter vvbg dc={float(core.vbg)}")
            codes, (vtap, current) = bench.sweep("dc vcode 0 63 1", "v(vtap)", "i(vvbg)")
            if codes.size != model.CODES:
                raise BlockError(f"the ladder sweep gave {codes.size} codes")
            ladder.append([float(value) / float(core.vbg) for value in vtap])
            conductances.append(abs(float(current[model.MID_CODE])) / float(core.vbg))

        # Op-amp offset and gain around the replica load, every supply
        report("blocks: op-amp around the replica of its load")
        benches["opamp"] = Bench(folder, "opamp", "opamp.sp", levels=("spice/bg_opamp.sp",))
        rough = interim(temps, pnp, res, ladder)
        opamp, noise = [], {}
        for temperature, conductance in zip(temps, conductances):
            bench = benches["opamp"]
            bench.at(temperature)
            row = []
            for supply in SUPPLIES:
                point = rough.point(temperature, supply)
                core = model.solve_core(point)
                resistance, source = replica_load(point, core, conductance)
                feedback = core_feedback(point, float(core.vbg))
                bench.session.command(f"alter vsup dc={supply}")
                read_noise = (temperature, supply) == (noise_temperature, noise_supply)
                entry = opamp_entry(bench, float(core.vbg), float(core.vb), resistance, source, feedback,
                                    read_noise)
                if read_noise:
                    noise["opamp"] = entry.pop("noise_v")
                row.append(entry)
                report(f"blocks: op-amp at {temperature} C {supply} V, offset {entry['offset'] * 1e3:+.4f} mV, "
                       f"gain {entry['gain']:.4g}")
            opamp.append(row)

        # Buffer offset and gain at the tap voltage, every supply
        report("blocks: buffer with the reference load")
        benches["buffer"] = Bench(folder, "buffer", "buffer.sp", levels=("benches/loads.sp",))
        rough = interim(temps, pnp, res, ladder, opamp)
        buffer = []
        for index, temperature in enumerate(temps):
            bench = benches["buffer"]
            bench.at(temperature)
            row = []
            for supply_index, supply in enumerate(SUPPLIES):
                point = rough.point(temperature, supply)
                vtap = point.ratios[model.MID_CODE] * float(model.solve_core(point).vbg)
                bench.session.command(f"alter vsup dc={supply}")
                read_noise = (temperature, supply) == (noise_temperature, noise_supply)
                entry = buffer_entry(bench, vtap, opamp[index][supply_index]["pbias"], read_noise)
                if read_noise:
                    noise["buffer"] = entry.pop("noise_v")
                row.append(entry)
            buffer.append(row)

        # Noise of the PNPs, resistors and ladder at the noise point
        report(f"blocks: noise at {noise_temperature} C")
        index = temps.index(noise_temperature)
        core = cores[index]
        for name in ("pnp", "res", "ladder"):
            benches[name].at(noise_temperature)
        bench = benches["pnp"]
        bench.session.command(f"alter ia dc={float(core.ia)}")
        bench.session.command(f"alter ib dc={float(core.ib)}")
        bench.op("v(ea)")
        noise["pnp_unit"] = bench.noise("v(ea)", "ia")[1]
        noise["pnp_array"] = bench.noise("v(eb)", "ia")[1]
        bench = benches["res"]
        bench.session.command(f"alter vtop dc={float(core.vbg)}")
        bench.session.command(f"alter ira dc={float(core.ia)}")
        bench.session.command(f"alter irc dc={float(core.ib)}")
        bench.op("v(ra)")
        noise["r2a"] = bench.noise("v(ra)", "vtop")[1]
        noise["r2b"] = bench.noise("v(rb)", "vtop")[1]
        noise["r1"] = bench.noise("v(rc,rb)", "vtop")[1]
        bench = benches["ladder"]
        bench.session.command(f"alter vsup dc={noise_supply}")
        bench.session.command(f"alter vcode dc={model.MID_CODE}")
        bench.op("v(vtap)")
        noise["ladder"] = bench.noise("v(vtap)", "vvbg")[1]
    finally:
        for bench in benches.values():
            bench.close()

    blocks = {"pnp": pnp, "res": res, "ladder": ladder, "opamp": opamp, "buffer": buffer}
    return model.check({"corner": os.environ.get("SIGNOFF_CORNER", "unknown"), "temperatures": list(temps),
                        "supplies": list(SUPPLIES), "blocks": blocks,
                        "noise": {"temperature": noise_temperature, "supply": noise_supply, "rms_v": noise}})
