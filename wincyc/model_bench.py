"""Model and agreement benches, run from signoff as commands: python3 -m wincyc.model_bench model|agreement.

Each block deck runs at the corner in hand through signoff's header and netlist, and the model
takes its parameters from their logs.
"""

import dataclasses
import math
import os
import re
import sys
from pathlib import Path

from . import linearity, measure, model
from .benches import SIXTEEN
from .ngspice import print_figures, run_deck, top_level
from .levels import LSB, tag

# codes whose conversions give c(v) and the pedestal at the two ends and the middle of the range,
# and +1, whose zero bits after the first only halve, in the order of the conversion deck
CONVERSIONS = ((0, 0), (0, 1), (1, 255), (0, 255))
SETTLING_FITS = 3
CAPACITORS = {"cx": "xcx", "cy": "xcy", "cr": "xcr"}


class Runner:
    def __init__(self, folder, header, netlist, root):
        self.folder, self.header, self.netlist, self.root = folder, header, netlist, root

    def deck(self, source, name):
        """A committed deck with signoff's header and cells; a whole-circuit deck gets the top level too."""
        lines = (self.root / source).read_text().splitlines()
        title, body = lines[0], "\n".join(lines[1:])
        include = f'.include "{self.netlist}"'
        if re.search(r"(?im)^\.include .*wincyc\.spice", body):
            body = re.sub(r"(?im)^\.include .*wincyc\.spice.*$", lambda match: include + "\n" + top_level(self.root), body)
        else:
            body = include + "\n" + body
        return run_deck(self.folder, name, f"{title}\n{self.header}\n{body}\n")


def header_parameter(header, name):
    match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*({measure.NUMBER})\s*$", header)
    if not match:
        raise measure.MeasurementError(f"the header sets no {name}")
    return float(match[1])


def header_temperature(header):
    match = re.search(rf"(?im)^\.temp\s+({measure.NUMBER})\s*$", header)
    if not match:
        raise measure.MeasurementError("the header sets no temperature")
    return float(match[1])


def capacitor_units(root):
    """Unit count and unit area in um2 of Cx, Cy and Cr, from the core's schematic."""
    units = {}
    for line in (root / "design" / "core.spice").read_text().splitlines():
        words = line.split()
        if len(words) < 4 or words[3] != "cap_cmim":
            continue
        for name, prefix in CAPACITORS.items():
            if words[0].startswith(prefix):
                size = dict(word.split("=") for word in words[4:] if "=" in word)
                area = float(size["w"].rstrip("u")) * float(size["l"].rstrip("u"))
                count, known = units.get(name, (0, area))
                if known != area:
                    raise measure.MeasurementError(f"units of {prefix} differ in area")
                units[name] = (count + 1, area)
    if missing := [name for name in CAPACITORS if name not in units]:
        raise measure.MeasurementError(f"no units of {', '.join(missing)} in the core's schematic")
    return units


def input_error(path):
    rows = measure.read_table(path, 3)
    points = sorted((row[1], row[3]) for row in rows)
    if points[0][0] > 0.26 or points[-1][0] < 0.84:
        raise measure.MeasurementError(f"input error covers {points[0][0]:.3f} to {points[-1][0]:.3f} V, not the output range")
    return tuple(points)


def block_parameters(runner):
    """Every block run of the model at this corner, and the parameters they give."""
    header = runner.header
    vm, vmp = header_parameter(header, "vm"), header_parameter(header, "vmp")
    print(f"vm_v = {vm:.4f}")

    # capacitors on the summing node
    log = runner.deck("benches/model/caps.sp", "model_caps")
    caps = measure.read_named(log, ["cy_ff", "cx_cy_ff", "cr_ff", "s_phase1_ff", "s_phase2_ff"])
    cy, cr = caps["cy_ff"] * 1e-15, caps["cr_ff"] * 1e-15
    cx = caps["cx_cy_ff"] * 1e-15 - cy
    if min(cx, cy, cr) < 100e-15:
        raise measure.MeasurementError(f"a core capacitor under 100 fF: Cx {cx * 1e15:.1f}, Cy {cy * 1e15:.1f}, Cr {cr * 1e15:.1f} fF")
    summing_phase1, summing_phase2 = caps["s_phase1_ff"] * 1e-15, caps["s_phase2_ff"] * 1e-15
    print(f"cx_cy_ratio = {cx / cy:.6f}")
    print(f"cr_share = {cr / (cx + cy):.6f}")
    print(f"parasitic_ratio = {(summing_phase1 - cy) / (cx + cy):.5f}")

    # amplifier: input error against output, phase-2 loop, noise
    log = runner.deck("benches/model/amp.sp", "model_amp")
    amp = measure.read_named(log, ["phase2_crossover_hz", "phase2_s_noise_v", "hold_noise_v"])
    errors = input_error(runner.folder / "amp_error.txt")
    gain = (errors[-1][0] - errors[0][0]) / (errors[0][1] - errors[-1][1])
    print(f"amplifier_gain_db = {20 * math.log10(abs(gain)):.2f}")
    print(f"phase2_crossover_mhz = {amp['phase2_crossover_hz'] / 1e6:.2f}")

    # phase-2 step and slew rate
    log = runner.deck("benches/step.sp", "model_step")
    step = measure.read_named(log, ["o_start", "o_end", "o_settled", "slew_v_per_us"])
    size = step["o_settled"] - step["o_start"]
    if abs(size) < 0.05:
        raise measure.MeasurementError(f"the phase-2 step is only {size * 1e3:.1f} mV")
    eta = (step["o_settled"] - step["o_end"]) / size
    print(f"eta_step = {eta:.3e}")

    # conversions of +0, +1, -255 and +255 back to back: amplifier output after each bit cycle, and the hold
    log = runner.deck("benches/model/conversion.sp", "model_conversions")
    names = [f"o_{tag(*code)}_{cycle}" for code in CONVERSIONS for cycle in range(1, 8)] + ["o_vm"]
    names += [f"{kind}_{tag(*code)}" for code in CONVERSIONS if code != (0, 1) for kind in ("tracked", "held")]
    values = measure.read_named(log, names)
    runs, pedestals, tracked_outputs = {}, [], {}
    for code in CONVERSIONS:
        runs[code] = [values[f"o_{tag(*code)}_{cycle}"] - values["o_vm"] for cycle in range(1, 8)]
        if code == (0, 1):
            continue
        tracked, held = values[f"tracked_{tag(*code)}"], values[f"held_{tag(*code)}"]
        tracked_outputs[code] = tracked
        pedestals.append((tracked, held - tracked))
        print(f"tracked_{tag(*code)}_v = {tracked:.6f}")
        print(f"pedestal_{tag(*code)}_mv = {(held - tracked) * 1e3:.4f}")

    deltas, injection = model.injection_per_cycle(runs[(0, 0)])
    for cycle, value in enumerate(deltas, 2):
        print(f"delta_{cycle}_mv = {value * 1e3:.4f}")
    print(f"injection_per_cycle_mv = {injection * 1e3:.4f}")

    units = capacitor_units(runner.root)
    parameters = model.Parameters(
        vm=vm, vref=vmp - vm, cx=cx, cy=cy, cr=cr,
        summing_phase1=summing_phase1, summing_phase2=summing_phase2,
        input_error=errors, per_cycle=(0.0, 0.0, 0.0), reset_residual=0.0,
        eta=eta, slew_rate=step["slew_v_per_us"] * 1e6, time_constant=1 / (2 * math.pi * amp["phase2_crossover_hz"]),
        pedestal=tuple(sorted(pedestals)), temperature=header_temperature(header),
        summing_noise=amp["phase2_s_noise_v"], hold_noise=amp["hold_noise_v"],
        units=units)

    # the step bench's step grows the residual by slewing, which the linear eta leaves out
    parameters = dataclasses.replace(parameters, eta=eta / model.slewing_growth(parameters, size))
    # c(v) and the residual each shift the halving factor, so they are fitted in turn
    one = runs.pop((0, 1))
    halving = model.measured_halving([later - earlier for later, earlier in zip(one, runs[(0, 0)])])
    for _ in range(SETTLING_FITS):
        per_cycle, reset_residual = model.fit_per_cycle(parameters, runs)
        parameters = dataclasses.replace(parameters, per_cycle=per_cycle, reset_residual=reset_residual)
        parameters = dataclasses.replace(parameters, eta=model.fit_settling(parameters, halving))
    per_cycle, reset_residual = model.fit_per_cycle(parameters, runs)
    parameters = dataclasses.replace(parameters, per_cycle=per_cycle, reset_residual=reset_residual)
    print(f"halving_factor = {halving:.6f}")
    print(f"eta_conversion = {parameters.eta:.3e}")
    for level in (0.25, 0.55, 0.85):
        name = f"{level:.2f}".replace(".", "p")
        print(f"per_cycle_{name}_mv = {model.per_cycle(parameters, level - vm) * 1e3:.4f}")
    print(f"reset_residual_mv = {reset_residual * 1e3:.4f}")

    # the output's move in the hold cycle, from the fitted eighth cycle to the first gate's opening
    shifts = []
    for code, tracked in tracked_outputs.items():
        after = vm + model.conversion(parameters, *code)
        shifts.append((after, tracked - after))
        print(f"hold_shift_{tag(*code)}_mv = {(tracked - after) * 1e3:.4f}")
    parameters = dataclasses.replace(parameters, hold_shift=tuple(sorted(shifts)))
    return parameters


def linearity_figures(parameters):
    """Worst INL and DNL over every 3-sigma corner of capacitor and offset mismatch, and the
    errors of the corner with the worst DNL."""
    worst, worst_errors = {"inl_lsb": 0.0, "dnl_lsb": 0.0}, None
    for name, mismatched, shift in model.corners_of_mismatch(parameters):
        errors = linearity.transfer_errors(model.outputs(mismatched, shift))
        print(f"inl_{name}_lsb = {errors.worst_inl:.4f}")
        print(f"dnl_{name}_lsb = {errors.worst_dnl:.4f}")
        worst["inl_lsb"] = max(worst["inl_lsb"], errors.worst_inl)
        if worst_errors is None or errors.worst_dnl > worst_errors.worst_dnl:
            worst_errors = errors
        worst["dnl_lsb"] = max(worst["dnl_lsb"], errors.worst_dnl)
    return worst, worst_errors


def write_codes(path, nominal, mismatched):
    """INL and DNL of every code, nominal and at the mismatch corner with the worst DNL, for the datasheet."""
    lines = ["code,inl_nominal_lsb,dnl_nominal_lsb,inl_mismatch_lsb,dnl_mismatch_lsb"]
    for code in linearity.CODES:
        dnl = [f"{errors.dnl[code]:.5f}" if code in errors.dnl else "" for errors in (nominal, mismatched)]
        lines.append(f"{code},{nominal.inl[code]:.5f},{dnl[0]},{mismatched.inl[code]:.5f},{dnl[1]}")
    path.write_text("\n".join(lines) + "\n")


def run_model(runner):
    parameters = block_parameters(runner)
    nominal = linearity.transfer_errors(model.outputs(parameters))
    print(f"inl_nominal_lsb = {nominal.worst_inl:.4f}")
    print(f"dnl_nominal_lsb = {nominal.worst_dnl:.4f}")
    figures, mismatched = linearity_figures(parameters)
    write_codes(runner.folder / "model_codes.csv", nominal, mismatched)
    print("noise is an estimate: .noise of the amplifier and hold plus kT/C of the sampling capacitors")
    figures["noise_mv"] = model.noise(parameters) * 1e3
    return figures


def run_agreement(runner):
    parameters = block_parameters(runner)
    held = measure.read_held(runner.deck("benches/codes.sp", "agreement_codes"))
    if missing := [code for code in SIXTEEN if code not in held]:
        raise measure.MeasurementError(f"the whole circuit printed no held output for {len(missing)} codes")
    differences = {}
    for code in SIXTEEN:
        predicted = model.held(parameters, *code)
        differences[code] = (predicted - held[code]) / LSB
        print(f"model_{tag(*code)}_v = {predicted:.6f}")
        print(f"difference_{tag(*code)}_lsb = {differences[code]:.4f}")
    return {"max_difference_lsb": max(abs(value) for value in differences.values())}


def main(arguments):
    benches = {"model": run_model, "agreement": run_agreement}
    if len(arguments) != 1 or arguments[0] not in benches:
        print(f"usage: python3 -m wincyc.model_bench {'|'.join(benches)}", file=sys.stderr)
        return 2
    try:
        runner = Runner(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                        os.environ["SIGNOFF_NETLIST"], Path.cwd())
        figures = benches[arguments[0]](runner)
    except (measure.MeasurementError, KeyError, OSError) as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
