#!/usr/bin/env python3
"""Model bench: fit the element's model from its blocks at one corner, then judge it."""
import json
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import stimulus
from measure.waveform import WaveformError, at, read_table
from model import fit, image
from model.element import FULL_SCALE, MAX_CODE, NOMINAL_VREF, Element, band_power, ideal, worst_disagreement
from model.spice import SimulationError, environment, figures, mismatch_header, run

# SWEEPS
SUM_RANGE = 20e-6        # A into SUM, past the full-scale 16 uA
SUM_STEP = 15e-6         # A, the step for the output pole
TAP_RANGE = 3e-6         # A into a ladder, past a tap's full-scale current
HOLD_STEP = 0.05         # V either side of the idle SUM level, for the tap's output conductance
PORT_STEP = 0.01         # V, for the ladder's port conductances
STEPS = [0.5e-6, 0.7e-6, 0.9e-6, 1.1e-6]
VREF_LEVELS = [0.94, 1.0, 1.06]   # V, past the testbench's 0.95 to 1.056 V over the corners

# MISMATCH
TAP_SEEDS = range(1, 10)     # one simulated tap for each of the nine positions
STAGE_SEED = 1001

# SOBEL SEQUENCE
PATH = dict(column=28, start=42, count=12)
PIN_LEAD = 1.5e-9            # pins and OUT read just before the ADC opens
CODES = list(range(-MAX_CODE, MAX_CODE + 1))


def one(values, name):
    if len(values.get(name, [])) != 1:
        raise SimulationError(f"expected one '{name} = ...' line in the log")
    return values[name][0]


def blocks(header, netlist, folder, vdd):
    """Simulate every block alone and fit its part of the model."""
    common = dict(HEADER=header, NETLIST=netlist, VDD=vdd)
    folders, levels, rdeg, currents = [], {}, {}, {}
    for vref in VREF_LEVELS:
        inner = folder / f"vref{vref:.2f}"
        inner.mkdir(exist_ok=True)

        # Few sweep points: with the sign-off run's simulator settings every DC point of the
        # summing stage starts with gmin stepping, at about a second a point.
        log = run("stage.sp", inner, "stage", VREF=vref, IFS=SUM_RANGE, ISWEEP=SUM_RANGE / 10,
                  IDUMPSWEEP=SUM_RANGE / 5, **common)
        found = figures(log)
        levels[vref] = one(found, "vsum0"), one(found, "vdump0")
        vsum0 = levels[vref][0]
        log = run("tap.sp", inner, "tap", VREF=vref, VLOW=vref - 0.24, VHIGH=vref + 0.24, VHOLD=vsum0,
                  VHOLDHI=vsum0 + HOLD_STEP, VHOLDLO=vsum0 - HOLD_STEP, **common)
        tap_found = figures(log)
        rdeg[vref] = one(tap_found, "rdeg")
        if vref == NOMINAL_VREF:
            currents = dict(taps=9 * one(tap_found, "idd_tap"), stage=one(found, "idd_stage"),
                            bias=one(found, "idd_bias"))
        folders.append(inner)
    run("stage_dynamic.sp", folder, "stage_dynamic", ISTEP=SUM_STEP, **common)
    stage, residual = fit.stage(folders, VREF_LEVELS, folder, STEPS)
    tap = fit.tap(folders, VREF_LEVELS, rdeg[NOMINAL_VREF], HOLD_STEP)

    vsum0, vdump0 = levels[NOMINAL_VREF]
    log = run("ladder.sp", folder, "ladder", VSUM=vsum0, VDUMP=vdump0, VSUMHI=vsum0 + PORT_STEP,
              VDUMPHI=vdump0 + PORT_STEP, IFS=TAP_RANGE, ISWEEP=TAP_RANGE / 30, **common)
    ladder = fit.ladder(folder, log)
    return Element([tap] * 9, ladder, stage), vsum0, residual, currents


def mismatched(header, netlist, folder, element, vsum0):
    """Nine simulated mismatched taps and the stage's mismatched offset, from fixed seeds."""
    tap = element.taps[0]
    taps = []
    for seed in TAP_SEEDS:
        seeded = mismatch_header(header, seed, folder)
        run("tap_mismatch.sp", folder, f"tap_mismatch_{seed}", HEADER=seeded, NETLIST=netlist, VHOLD=vsum0)
        table = read_table(folder / "tap_mismatch.txt")
        x = next(iter(table.values())) - NOMINAL_VREF
        current = table["i(vmeas)"]
        offset = current[1] - tap.current(0.0, False)
        gain = (current[2] - current[0]) / (x[2] - x[0]) / tap.gm - 1.0
        taps.append(tap.with_mismatch(offset, gain))
    seeded = mismatch_header(header, STAGE_SEED, folder)
    log = run("stage_mismatch.sp", folder, "stage_mismatch", HEADER=seeded, NETLIST=netlist)
    return taps, one(figures(log), "vout0") - element.stage.offset


def sobel_sequence():
    windows = image.scan_path(image.test_image(), **PATH)
    return [("kernel", f"{kernel}/row{PATH['start'] + index}", image.KERNELS[kernel], pixels)
            for kernel in ("sobel_x", "sobel_y") for index, pixels in enumerate(windows)]


def transistors(header, netlist, folder, periods):
    """The whole element on the sequence: pins, VREF and OUT - VOCM before each sampling edge."""
    stimulus.write_stimulus(folder / "stimulus.spice", periods)
    run("element.sp", folder, "element", HEADER=header, NETLIST=netlist)
    table = read_table(folder / "element.txt")
    instants = np.array([stimulus.sample_time(index) for index in range(len(periods))]) - PIN_LEAD
    vref = at(table, "vref", instants)
    pins = np.stack([at(table, f"vin{tap + 1}", instants) - vref for tap in range(9)], axis=-1)
    return pins, vref, at(table, "out", instants) - at(table, "vocm", instants)


def filter_image(element):
    """Every kernel over the test image through the model, against the coded weights."""
    picture = image.test_image()
    results = {}
    for kernel, codes in image.KERNELS.items():
        noise = element.noise_rms(codes)
        results[kernel] = dict(noise=noise, output=image.filtered(element, picture, codes, noise),
                               ideal=image.convolve(picture, codes))
    return picture, results


def main():
    header, netlist, folder, vdd = environment()
    nominal, vsum0, residual, currents = blocks(header, netlist, folder, vdd)
    tap, ladder, stage = nominal.taps[0], nominal.ladder, nominal.stage

    # MODEL AGAINST TRANSISTORS
    periods = sobel_sequence()
    codes = np.array([period[2] for period in periods])
    pins, vref, measured = transistors(header, netlist, folder, periods)
    predicted = nominal.follow(np.array([nominal.output(c, x, r) for c, x, r in zip(codes, pins, vref)]))
    agreement = worst_disagreement(predicted, measured)

    # FILTERED IMAGE
    # The row takes the taps' mismatch; the stage's own drawn offset is added in a second,
    # printed figure, because one draw of it moves the image error by its whole value.
    taps, stage_offset = mismatched(header, netlist, folder, nominal, vsum0)
    element = Element(taps, ladder, stage)
    picture, results = filter_image(element)
    image_error = image.rms_error([r["output"] for r in results.values()], [r["ideal"] for r in results.values()])
    offset_element = Element(taps, ladder, stage.with_offset(stage_offset))
    image_error_stage = image.rms_error(
        [image.filtered(offset_element, picture, image.KERNELS[kernel], r["noise"]) for kernel, r in results.items()],
        [r["ideal"] for r in results.values()])

    # REPORT
    coefficients = tap.coefficients(False)
    print(f"rdeg {tap.rdeg / 1e3:.3f} kOhm, gm {tap.gm * 1e6:.4f} uS, n_body {tap.n_body:.4f}, "
          f"x^2 {coefficients[2]:.4g} A/V2, x^3 {coefficients[3]:.4g} A/V3, g_out {tap.g_out * 1e9:.1f} nS")
    print("ladder ratio times 8: " + " ".join(f"{r * 8:.4f}" for r in ladder.ratio))
    print(f"ladder r_out at m = 7 {ladder.r_out[7] / 1e3:.1f} kOhm, stage r_sum {stage.r_sum:.2f} Ohm, "
          f"r_dump {stage.r_dump:.2f} Ohm")
    print(f"rt {stage.rt / 1e3:.4f} kOhm, rt/rdeg {stage.rt / tap.rdeg:.5f} (2/9 = 0.22222), "
          f"offset {stage.offset * 1e3:.3f} mV, tau {stage.tau * 1e9:.2f} ns, fit residual {residual * 1e3:.3f} mV")
    print("supply by block at idle: " + ", ".join(f"{name} {value * 1e6:.1f} uA" for name, value in currents.items())
          + f", total {sum(currents.values()) * 1e6:.1f} uA (bias with IBIAS)")
    for index, period in enumerate(periods):
        print(f"{period[1]:>14}: transistors {measured[index] * 1e3:+8.2f} mV, model {predicted[index] * 1e3:+8.2f} mV, "
              f"ideal {ideal(codes[index], pins[index]) * 1e3:+8.2f} mV")
    print("mismatched taps (offset, gain): " + ", ".join(
        f"{(t.current(0.0, False) - tap.current(0.0, False)) * 1e9:+.1f} nA {(t.gm / tap.gm - 1) * 100:+.2f}%"
        for t in element.taps))
    print(f"mismatched stage offset {stage_offset * 1e3:+.2f} mV")
    for kernel, result in results.items():
        error = np.sqrt(np.mean((result["output"] - result["ideal"]) ** 2))
        print(f"image {kernel}: RMS error {error * 1e3:.2f} mV, noise {result['noise'] * 1e6:.0f} uV")
    sweep = np.linspace(-0.2, 0.2, 81)
    centre = np.zeros((sweep.size, 9))
    centre[:, 4] = sweep
    code_outputs = np.array([nominal.output(image.single(4, code), centre) for code in CODES])
    gains, deviations = [], []
    for code, outputs in zip(CODES, code_outputs):
        expected = ideal(image.single(4, code), centre)
        if code:
            slope = np.polyfit(sweep, outputs, 1)[0]
            gains.append(f"{code:+d} {(slope / (code / MAX_CODE / 3) - 1) * 100:+.2f}%")
        deviations.append(np.max(np.abs(outputs - expected)))
    print("centre tap alone, gain error by code: " + ", ".join(gains))
    print(f"centre tap alone, worst |OUT - ideal| over every code and input: {max(deviations) * 1e3:.2f} mV")
    density = nominal.noise_density([MAX_CODE] * 9)
    noise = np.sqrt(band_power(stage.frequency, density))
    print("output noise density, every code +7: " + ", ".join(
        f"{f:.0e} Hz {np.interp(f, stage.frequency, density) * 1e9:.0f} nV/rtHz" for f in (1e3, 1e4, 1e5, 1e6, 1e7, 3e7)))
    print(f"model_noise_uv = {noise * 1e6:.1f}")
    print(f"sobel_agreement_pct = {agreement:.4f}")
    print(f"image_error_stage_pct = {image_error_stage / FULL_SCALE * 100:.4f}")
    print(f"image_error_pct = {image_error / FULL_SCALE * 100:.4f}")

    # RUN RECORD
    record = dict(rdeg=tap.rdeg, gm=tap.gm, n_body=tap.n_body, g_out=tap.g_out, tap_vref=tap.vref.tolist(),
                  tap_positive=tap.positive.tolist(), tap_negative=tap.negative.tolist(),
                  ladder_ratio=ladder.ratio.tolist(), ladder_r_out=ladder.r_out.tolist(),
                  idd=currents, rt=stage.rt, offset=stage.offset, r_sum=stage.r_sum, tau=stage.tau,
                  periods=[p[1] for p in periods], measured=measured.tolist(), predicted=predicted.tolist(),
                  model_noise=noise,
                  sobel_agreement_pct=agreement, image_error_pct=image_error / FULL_SCALE * 100,
                  stage_mismatch_offset=stage_offset, image_error_stage_pct=image_error_stage / FULL_SCALE * 100)
    (folder / "model.json").write_text(json.dumps(record, indent=1))
    np.savez(folder / "image.npz", transfer_x=sweep, transfer_codes=np.array(CODES), transfer_by_code=code_outputs,
             transfer_box=nominal.output([MAX_CODE] * 9, np.repeat(sweep[:, None], 9, axis=1)),
             transfer_centre_pos=code_outputs[CODES.index(MAX_CODE)],
             transfer_centre_neg=code_outputs[CODES.index(-MAX_CODE)], picture=picture,
             **{f"{k}_output": r["output"] for k, r in results.items()},
             **{f"{k}_ideal": r["ideal"] for k, r in results.items()},
             frequency=stage.frequency, noise_density=density)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError, fit.FitError, ValueError) as error:
        sys.exit(f"model: {error}")
