from dataclasses import dataclass

import numpy as np
from numpy.polynomial import polynomial

FULL_SCALE = 0.6     # V at OUT, every code +7 and every input 200 mV above VREF
SWING = 0.2          # pixel swing about VREF
MAX_CODE = 7
GAIN = 1.0 / 3.0     # OUT over the coded sum at full code
BAND = (1e3, 50e6)   # noise band of the specification
NOMINAL_VREF = 1.0
SAMPLE_DELAY = 98.5e-9   # s, from the pixel step to the reading of OUT before the ADC opens


def ideal(codes, x):
    """(1/3) sum_k (w_k/7) (VIN_k - VREF): what the coded weights ask for."""
    return GAIN * np.tensordot(np.asarray(x), np.asarray(codes) / MAX_CODE, axes=([-1], [-1]))


def worst_disagreement(predicted, measured):
    """Largest |model - transistors| over a sequence, in percent of full scale."""
    predicted, measured = np.asarray(predicted), np.asarray(measured)
    if predicted.shape != measured.shape or predicted.size == 0:
        raise ValueError("model and transistor sequences differ in length or are empty")
    return float(np.max(np.abs(predicted - measured)) / FULL_SCALE * 100)


def band_power(frequency, density):
    """Integral of a density squared over the specification's noise band."""
    frequency, density = np.asarray(frequency), np.asarray(density)
    if frequency[0] > BAND[0] * (1 + 1e-9) or frequency[-1] < BAND[1] * (1 - 1e-9):
        raise ValueError("noise spectrum does not span the band")
    grid = np.geomspace(BAND[0], BAND[1], 2001)
    power = np.interp(np.log(grid), np.log(frequency), density ** 2)
    return np.trapezoid(power, grid)


def lagrange(levels, at):
    """Weights that carry values at the given levels to one point, exact for a polynomial."""
    return np.array([np.prod([(at - other) / (level - other) for other in levels if other != level])
                     for level in levels])


@dataclass
class Tap:
    """IOUT = i_sign(x), x = VIN - VREF, the current out of IOUT into the ladder, with the output
    held at the idle SUM level. A positive weight (SGN low, VIN on the B gate) sinks current for
    x > 0, so gm, the positive sign's slope, is negative.

    The polynomials are measured at a few VREF levels and carried between them, because the
    tap's idle current and n_body move with the input common mode.
    """

    rdeg: float                 # ohm, nine res_high_po units
    vref: np.ndarray            # V, levels at which the tap was run
    positive: np.ndarray        # (levels, degree + 1) polynomial in x, lowest order first, SGN low
    negative: np.ndarray        # the same with SGN high (VIN on the A gate)
    g_out: float                # S, output conductance at IOUT
    frequency: np.ndarray       # Hz
    noise: np.ndarray           # A/sqrt(Hz) into IOUT at x = 0, VREF = 1.0 V

    def coefficients(self, negative, vref=NOMINAL_VREF):
        return lagrange(self.vref, vref) @ (self.negative if negative else self.positive)

    @property
    def gm(self):
        return self.coefficients(False)[1]

    @property
    def n_body(self):
        """|Gm| = 2/(n RDEG) for the pair, both halves reaching IOUT."""
        return 2.0 / (abs(self.gm) * self.rdeg)

    def current(self, x, negative, vref=NOMINAL_VREF):
        return np.where(negative, polynomial.polyval(x, self.coefficients(True, vref)),
                        polynomial.polyval(x, self.coefficients(False, vref)))

    def with_mismatch(self, offset, gain):
        """The same tap with an own offset current and relative gain error."""
        def mismatched(coefficients):
            shifted = np.array(coefficients, dtype=float) * (1.0 + gain)
            shifted[:, 0] += offset
            return shifted
        return Tap(self.rdeg, self.vref, mismatched(self.positive), mismatched(self.negative), self.g_out,
                   self.frequency, self.noise)


@dataclass
class Ladder:
    """Per code m = 0..7: share of IN to SUM and to DUMP, input resistance, port conductances."""

    ratio: np.ndarray           # dI(SUM)/dI(IN)
    dump_ratio: np.ndarray      # dI(DUMP)/dI(IN)
    r_in: np.ndarray            # ohm, IN against SUM
    ports: np.ndarray           # S, (8, 2, 2): [[dIs/dVs, dIs/dVd], [dId/dVs, dId/dVd]]
    frequency: np.ndarray
    noise: np.ndarray           # (8, n) A/sqrt(Hz) into SUM

    @property
    def r_out(self):
        """Output resistance at SUM, per code."""
        return -1.0 / self.ports[:, 0, 0]


@dataclass
class Stage:
    """OUT - VOCM = transfer(i), i the current into SUM; SUM and DUMP move by their own polynomials.

    The static polynomials are measured at the taps' VREF levels, because the follower gate
    level VFG, and with it SUM, DUMP and the output offset, follows VREF.
    """

    vref: np.ndarray            # V, levels at which the static runs were made
    transfer: np.ndarray        # (levels, degree + 1) polynomial in i, lowest first: offset, rt, ...
    sum_level: np.ndarray       # (levels, degree + 1) SUM against i into SUM
    dump_level: np.ndarray      # (levels, degree + 1) DUMP against i into DUMP
    tau: float                  # s, output pole from the step response
    loads: np.ndarray           # S, conductances from SUM to DUMP at which the noise was run
    frequency: np.ndarray
    out_noise: np.ndarray       # (loads, n) V/sqrt(Hz) at OUT, SUM and DUMP fed by currents
    z_sum: np.ndarray           # (loads, n) ohm, complex OUT/i into SUM
    z_dump: np.ndarray          # (loads, n) ohm, complex OUT/i into DUMP

    def static(self, name, vref=NOMINAL_VREF):
        return lagrange(self.vref, vref) @ getattr(self, name)

    @property
    def rt(self):
        return self.static("transfer")[1]

    @property
    def offset(self):
        return self.static("transfer")[0]

    @property
    def r_sum(self):
        return self.static("sum_level")[1]

    @property
    def r_dump(self):
        return self.static("dump_level")[1]

    def with_offset(self, offset):
        """The same stage with an own output offset."""
        transfer = self.transfer.copy()
        transfer[:, 0] += offset
        return Stage(self.vref, transfer, self.sum_level, self.dump_level, self.tau, self.loads,
                     self.frequency, self.out_noise, self.z_sum, self.z_dump)

    def at_load(self, spectra, conductance):
        """A spectrum at the ladders' SUM to DUMP conductance, quadratic between the loads run."""
        return np.tensordot(lagrange(self.loads, conductance), spectra, axes=1)


@dataclass
class Element:
    taps: list
    ladder: Ladder
    stage: Stage

    def currents(self, codes, x, vref=NOMINAL_VREF):
        """Current of each tap into its ladder, through its output conductance and the ladder."""
        codes = np.asarray(codes)
        x = np.asarray(x, dtype=float)
        magnitude = np.abs(codes)
        current = np.stack([tap.current(x[..., k], codes[k] < 0, vref) for k, tap in enumerate(self.taps)], -1)
        return current / (1.0 + np.array([tap.g_out for tap in self.taps]) * self.ladder.r_in[magnitude])

    def sum_current(self, codes, x, vref=NOMINAL_VREF, passes=6):
        """Current into the summing stage, with SUM and DUMP at their own levels through the ladders' ports."""
        magnitude = np.abs(np.asarray(codes))
        tap = self.currents(codes, x, vref)
        into_sum = tap @ self.ladder.ratio[magnitude]
        into_dump = tap @ self.ladder.dump_ratio[magnitude]
        ports = self.ladder.ports[magnitude].sum(axis=0)
        sum_level = self.stage.static("sum_level", vref)
        dump_level = self.stage.static("dump_level", vref)
        i_sum, i_dump = into_sum, into_dump
        # Both ports are taken from SUM's idle level, so the ladders also carry DUMP's idle
        # offset against SUM (a few mV at ss_cold) to the stage.
        for _ in range(passes):
            v_sum = polynomial.polyval(i_sum, sum_level) - sum_level[0]
            v_dump = polynomial.polyval(i_dump, dump_level) - sum_level[0]
            i_sum = into_sum + ports[0, 0] * v_sum + ports[0, 1] * v_dump
            i_dump = into_dump + ports[1, 0] * v_sum + ports[1, 1] * v_dump
        return i_sum

    def output(self, codes, x, vref=NOMINAL_VREF):
        """OUT - VOCM once settled."""
        return polynomial.polyval(self.sum_current(codes, x, vref), self.stage.static("transfer", vref))

    def follow(self, settled, period=SAMPLE_DELAY):
        """A sequence of settled outputs as sampled, the output pole following each step.

        The first sample starts settled.
        """
        residue = np.exp(-period / self.stage.tau)
        held = np.empty(len(settled))
        previous = settled[0]
        for index, target in enumerate(settled):
            previous = held[index] = target + (previous - target) * residue
        return held

    def noise_density(self, codes):
        """Output noise density: the stage's own, and each tap's and ladder's through the stage.

        A tap's noise splits between SUM and DUMP like its signal, and DUMP reaches OUT through
        the ladders' SUM to DUMP conductance, so both shares are added with their phase.
        """
        magnitude = np.abs(np.asarray(codes))
        conductance = self.ladder.ports[magnitude, 0, 1].sum()
        own = self.stage.at_load(self.stage.out_noise ** 2, conductance)
        z_sum = self.stage.at_load(self.stage.z_sum, conductance)
        z_dump = self.stage.at_load(self.stage.z_dump, conductance)
        frequency = self.stage.frequency
        power = np.maximum(own, 0.0)
        for m, tap in zip(magnitude, self.taps):
            transfer = self.ladder.ratio[m] * z_sum + self.ladder.dump_ratio[m] * z_dump
            power = power + np.abs(transfer) ** 2 * np.interp(frequency, tap.frequency, tap.noise) ** 2
            power = power + np.abs(z_sum) ** 2 * np.interp(frequency, self.ladder.frequency, self.ladder.noise[m]) ** 2
        return np.sqrt(power)

    def noise_rms(self, codes):
        return np.sqrt(band_power(self.stage.frequency, self.noise_density(codes)))
