"""Python model of the channel, with its parameters taken from block simulations at the bench's corner."""

import argparse
import json
import os
import re
import sys
from dataclasses import asdict, dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import least_squares

from gaspar import measure

BOLTZMANN = 1.380649e-23
ELECTRON = measure.ELECTRON
MIP_ELECTRONS = 4000
SENSOR = 1e-12                      # F, the specification's sensor
SWEEP_MIPS = [0.25, 0.5, 1, 2, 3, 5, 7.5, 10, 12.5, 15, 17.5, 20]   # charge sweep to 80,000 e-
BAND = (1.0, 1e9)                   # Hz, as the noise bench

# State of the model: node voltages and the amplifier's current, then the replica and vg, all as
# deviations from the channel at rest.
IN, CSA, CR, MID, SH, BRANCH, GM, IRG, VG = range(9)
NODES = 6
STATES = 9


@dataclass
class Parameters:
    temperature: float          # K
    # amplifier
    gm: float                   # S, short-circuit transconductance of the input stage
    ro: float                   # Ohm, output resistance, open-loop gain over gm
    co: float                   # F, capacitance at csa besides Cf and the shaper
    tau_gm: float               # s, lag of the folded current (second pole)
    c_amp_in: float             # F, amplifier input and the in strap
    swing_offset: list          # V, csa below its level
    swing_gain: list            # open-loop gain there
    noise_white: float          # V^2/Hz, series noise at the amplifier input
    noise_flicker: float        # V^2, series 1/f noise coefficient (density noise_flicker / f)
    # reset
    cf: float                   # F
    c_reset_in: float           # F, reset capacitance at in besides Cf
    c_reset_csa: float          # F, reset capacitance at csa (replica well, switches, wake resistor)
    c_reset_branch: float       # F, the part of it behind r_reset_branch
    r_reset_branch: float       # Ohm
    mr_offset: float            # V, in - csa at rest
    mr_voltage: list            # V, in - csa of the reset sweeps
    mr_gate: list               # V, vg about its level in the reset sweeps
    mr_current: list            # A, [gate][voltage], MR's channel from in to csa
    junction_current: list      # A, [gate][voltage], junctions on in with the body elsewhere
    replica_slew: float         # V/s, fastest fall of the replica gate
    replica_scale: float        # V, replica gate against csa: exponential scale
    replica_floor: float        # V, lowest vg deviation the Ir sink allows (-inf without one)
    filter_time: float          # s, R_f C_f
    parallel_frequency: list    # Hz
    parallel_noise: list        # A/rtHz, the reset's noise current into in with in and csa held
    # shaper and buffer
    c1: float
    r1: float
    r2: float                   # Ohm, whole, with cp at its middle
    c2: float
    cp: float                   # F, capacitance of R2's poly to substrate, lumped at its middle
    c_shaper_csa: float         # F, shaper capacitance at csa besides C1
    buffer_gain: float
    shaper_noise: float         # V rms at out from the shaper, the buffer and vbl, 1 Hz to 1 GHz
    baseline: list              # V at out for trim codes 0 to 15


# FITS TO BLOCK SIMULATIONS

def band(frequency, low, high):
    selected = (frequency >= low) & (frequency <= high)
    if not np.any(selected):
        raise ValueError(f"no points between {low:g} and {high:g} Hz")
    return selected


def fit_amplifier(frequency, gain, transconductance, input_admittance):
    """gm, ro, co, tau_gm and the input capacitance from the open-loop gain v(csa)/v(in),
    the short-circuit current over v(in) and the input admittance, all complex against frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain, transconductance = np.asarray(gain), np.asarray(transconductance)
    omega = 2 * np.pi * frequency
    gm = float(np.median(np.abs(transconductance[band(frequency, 3e5, 3e6)])))
    gain_dc = float(np.abs(gain[np.argmin(frequency)]))
    ro = gain_dc / gm

    fit = band(frequency, 1e4, 3e8)

    def residual(log_values):
        co, tau = np.exp(log_values)
        model = -gm * ro / ((1 + 1j * omega * ro * co) * (1 + 1j * omega * tau))
        return np.abs(np.log(model[fit] / gain[fit]))

    estimate = gm / (2 * np.pi * 1e7 * abs(gain[np.argmin(abs(frequency - 1e7))]))
    solution = least_squares(residual, np.log([estimate, 1e-9]))
    co, tau_gm = np.exp(solution.x)
    admittance = np.asarray(input_admittance)
    c_in = float(np.median(admittance.imag[band(frequency, 1e5, 1e7)] / omega[band(frequency, 1e5, 1e7)]))
    return {"gm": gm, "ro": float(ro), "co": float(co), "tau_gm": float(tau_gm), "c_amp_in": c_in,
            "gain_dc": gain_dc}


def fit_noise(frequency, density, low=1e4, high=1e8):
    """White and 1/f coefficients of a voltage noise density (V/rtHz), density^2 = white + flicker / f."""
    frequency, power = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float) ** 2
    selected = band(frequency, low, high)
    basis = np.column_stack([np.ones(selected.sum()), 1 / frequency[selected]]) / power[selected, None]
    coefficients, *_ = np.linalg.lstsq(basis, np.ones(selected.sum()), rcond=None)
    white, flicker = (max(float(value), 0.0) for value in coefficients)
    if white <= 0:
        raise ValueError("no white noise floor in the amplifier's noise")
    return white, flicker


def fit_feedback(frequency, feedback_admittance, input_admittance):
    """Cf and the rest of the reset's capacitance at in, from the current into held csa and the
    current out of the in source, both per volt on in."""
    frequency = np.asarray(frequency, dtype=float)
    selected = band(frequency, 1e5, 1e7)
    omega = 2 * np.pi * frequency[selected]
    cf = float(np.median(np.asarray(feedback_admittance)[selected].imag / omega))
    total = float(np.median(np.asarray(input_admittance)[selected].imag / omega))
    if cf <= 0:
        raise ValueError("no feedback capacitance between in and csa")
    return cf, total - cf


def fit_branch(frequency, admittance, low=1e4, high=1e8):
    """A capacitor in parallel with a series RC that match an admittance to ground."""
    frequency = np.asarray(frequency, dtype=float)
    selected = band(frequency, low, high)
    omega, admittance = 2 * np.pi * frequency[selected], np.asarray(admittance)[selected]

    def residual(log_values):
        capacitance, branch, resistance = np.exp(log_values)
        error = (1j * omega * capacitance + 1j * omega * branch / (1 + 1j * omega * resistance * branch)
                 - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    start = float(np.median(admittance.imag / omega))
    solution = least_squares(residual, np.log([start, 0.3 * start, 1 / (2 * np.pi * np.sqrt(low * high) * start)]))
    capacitance, branch, resistance = np.exp(solution.x)
    return float(capacitance), float(branch), float(resistance)


def shaper_conductance(r1, r2):
    """Conductance matrix of the shaper's nodes cr, the middle of R2, and sh; vbl is held."""
    half = 2 / r2
    return np.array([[1 / r1 + half, -half, 0.0], [-half, 2 * half, -half], [0.0, -half, half]])


def shaper_admittance(values, frequency):
    """Admittance into the shaper's C1 from csa."""
    c1, r1, r2, c2, cp = values
    conductance = shaper_conductance(r1, r2)
    result = []
    for omega in 2 * np.pi * np.atleast_1d(frequency):
        matrix = conductance + 1j * omega * np.diag([c1, cp, c2])
        cr = np.linalg.solve(matrix, np.array([1j * omega * c1, 0, 0]))[0]
        result.append(1j * omega * c1 * (1 - cr))
    return np.array(result)


def shaper_step(values, step, time):
    """Shaper voltages at sh and input current after a step on csa, for C1, R1, R2 (cp at its middle), C2."""
    c1, r1, r2, c2, cp = values
    matrix = -np.linalg.solve(np.diag([c1, cp, c2]), shaper_conductance(r1, r2))
    rates, vectors = np.linalg.eig(matrix)
    weights = np.linalg.solve(vectors, np.array([step, 0.0, 0.0]))
    states = (vectors @ (weights[:, None] * np.exp(np.outer(rates, time)))).real
    current = states[0] / r1 + (states[0] - states[1]) * 2 / r2
    return states[2], current


def fit_shaper(time, csa, sh, current, out, start, frequency, admittance):
    """C1, R1, R2, C2, cp and the buffer's gain from a step on csa at start: the voltage at sh, the
    current into the shaper and the voltage at out. The rest of the shaper's admittance at csa
    (frequency, complex) gives its capacitance there besides C1."""
    time = np.asarray(time, dtype=float)
    before = time < start
    step = float(csa[-1] - np.mean(csa[before]))
    sh = np.asarray(sh) - np.mean(sh[before])
    current = np.asarray(current) - np.mean(current[before])
    out = np.asarray(out) - np.mean(out[before])
    after = time > start + 20e-9
    if abs(step) < 1e-4 or after.sum() < 20:
        raise ValueError("no step on csa in the shaper record")
    elapsed = time[after] - start

    def residual(log_values):
        voltage, flow = shaper_step(np.exp(log_values), step, elapsed)
        return np.concatenate([(voltage - sh[after]) / np.max(np.abs(sh)),
                               (flow - current[after]) / np.max(np.abs(current[after]))])

    solution = least_squares(residual, np.log([1e-12, 0.8e6, 1.7e6, 0.5e-12, 0.03e-12]))
    c1, r1, r2, c2, cp = np.exp(solution.x)
    gain = float(np.sum(out[after] * sh[after]) / np.sum(sh[after] ** 2))
    misfit = float(np.max(np.abs(solution.fun)))
    frequency = np.asarray(frequency, dtype=float)
    selected = band(frequency, 1e5, 1e7)
    rest = np.asarray(admittance)[selected] - shaper_admittance((c1, r1, r2, c2, cp), frequency[selected])
    extra = float(np.median(rest.imag / (2 * np.pi * frequency[selected])))
    return {"c1": c1, "r1": r1, "r2": r2, "c2": c2, "cp": cp, "c_shaper_csa": max(extra, 0.0),
            "buffer_gain": gain, "misfit": misfit}


def replica_response(values, step, floor, time):
    """vg after a step on csa: the replica gate falls at most at the slew and rises exponentially,
    and vg follows it through R_f C_f."""
    slew, scale, filter_time = values

    def rates(_, state):
        gate, vg = state
        down = 1.0 if not np.isfinite(floor) else -np.expm1(-(gate - floor) / 0.01)
        return [slew * (np.exp(np.clip((step - gate) / scale, -60, 30)) - down), (gate - vg) / filter_time]

    solution = solve_ivp(rates, (0, time[-1]), [0.0, 0.0], method="Radau", t_eval=time, rtol=1e-6, atol=1e-9)
    if not solution.success:
        raise ValueError(f"replica response: {solution.message}")
    return solution.y[1]


def fit_replica(time, steps, responses, start):
    """Slew, scale and R_f C_f of the replica and vg, from vg after a small and a large step on csa.
    The vg floor is where the large step leaves vg short of it."""
    time = np.asarray(time, dtype=float)
    before, after = time < start, time > start
    elapsed = time[after] - start
    records = []
    for step, vg in zip(steps, responses):
        vg = np.asarray(vg) - np.mean(np.asarray(vg)[before])
        records.append((step, vg[after]))
    large_step, large = min(records, key=lambda record: record[0])
    floor = float(large.min()) if abs(large[-1] - large_step) > 0.02 * abs(large_step) else -np.inf

    def residual(log_values):
        return np.concatenate([(replica_response(np.exp(log_values), step, floor, elapsed) - vg) / abs(step)
                               for step, vg in records])

    solution = least_squares(residual, np.log([2e4, 0.1, 3e-6]), diff_step=1e-3)
    slew, scale, filter_time = np.exp(solution.x)
    return {"replica_slew": float(slew), "replica_scale": float(scale), "filter_time": float(filter_time),
            "replica_floor": floor, "misfit": float(np.max(np.abs(solution.fun)))}


# THE CHANNEL

class Channel:
    """The channel's equations: the charge loop with the amplifier's finite gain and its second pole,
    the reset's I-V with the state of vg, the shaper with the core's output resistance in front of it,
    and the follower.

    The reset's current from in is MR's channel plus the current of every junction on in whose body is
    elsewhere. MR saturates near UT / RF and takes little of a large charge before the peak, and with
    every body on vdd the junction term is reverse leakage only. The large-charge term is the amplifier's
    gain over its swing: the charge left on the sensor at the peak falls as the gain rises with csa
    pulled down, and grows as csa nears the cascode floor."""

    def __init__(self, parameters, sensor=SENSOR):
        p = self.parameters = parameters
        self.sensor = sensor
        self.c_in = sensor + p.c_amp_in + p.c_reset_in
        c_csa = p.co + p.c_reset_csa + p.c_shaper_csa
        self.capacitance = np.eye(STATES)
        self.capacitance[:NODES, :NODES] = [
            [self.c_in + p.cf, -p.cf, 0, 0, 0, 0],
            [-p.cf, c_csa + p.cf + p.c1, -p.c1, 0, 0, 0],
            [0, -p.c1, p.c1, 0, 0, 0],
            [0, 0, 0, p.cp, 0, 0],
            [0, 0, 0, 0, p.c2, 0],
            [0, 0, 0, 0, 0, p.c_reset_branch],
        ]
        self.inverse = np.linalg.inv(self.capacitance)

        self.mr_voltage = np.asarray(p.mr_voltage, dtype=float)
        order = np.argsort(p.mr_gate)
        self.mr_gate = np.asarray(p.mr_gate, dtype=float)[order]
        self.mr_table = np.asarray(p.mr_current, dtype=float)[order]
        self.junction_table = np.asarray(p.junction_current, dtype=float)[order]
        self.reset_rest = self.reset_current(0.0, 0.0)

        # output current of the amplifier over its swing, the large-charge term
        offsets = np.asarray(p.swing_offset, dtype=float)
        order = np.argsort(offsets)
        offsets, gains = offsets[order], np.asarray(p.swing_gain, dtype=float)[order]
        rest_gain = np.exp(np.interp(0.0, offsets, np.log(gains)))
        grid = np.linspace(-1.2, 0.6, 1801)
        conductance = np.exp(np.log(rest_gain) - np.interp(grid, offsets, np.log(gains))) / p.ro
        self.swing_grid = grid
        self.swing_current = np.concatenate([[0.0], np.cumsum(0.5 * (conductance[1:] + conductance[:-1])
                                                              * np.diff(grid))])
        self.swing_current -= np.interp(0.0, grid, self.swing_current)

    def lookup(self, table, voltage, gate):
        """Current of a reset table from in to csa at in - csa = mr_offset + voltage, vg moved by gate.

        The sweeps are interpolated linearly in voltage and geometrically in gate, since the
        subthreshold current grows exponentially as vg falls."""
        p = self.parameters
        voltage = float(np.clip(p.mr_offset + voltage, self.mr_voltage[0], self.mr_voltage[-1]))
        gate = float(np.clip(gate, self.mr_gate[0], self.mr_gate[-1]))
        upper = int(np.clip(np.searchsorted(self.mr_gate, gate), 1, len(self.mr_gate) - 1))
        weight = (gate - self.mr_gate[upper - 1]) / (self.mr_gate[upper] - self.mr_gate[upper - 1])
        low = np.interp(voltage, self.mr_voltage, table[upper - 1])
        high = np.interp(voltage, self.mr_voltage, table[upper])
        if low * high > 0:
            return low * (high / low) ** weight
        return low + weight * (high - low)

    def mr_current(self, voltage, gate):
        return self.lookup(self.mr_table, voltage, gate)

    def junction_current(self, voltage, gate):
        return self.lookup(self.junction_table, voltage, gate)

    def reset_current(self, voltage, gate):
        return self.mr_current(voltage, gate) + self.junction_current(voltage, gate)

    def feedback_conductance(self):
        """Small-signal conductance of MR at rest (1 / RF)."""
        step = 1e-3
        return (self.mr_current(step, 0.0) - self.mr_current(-step, 0.0)) / (2 * step)

    def currents(self, state):
        """Currents into the nodes and rates of the other states, for capacitance @ d(state)/dt."""
        p = self.parameters
        v_in, v_csa, v_cr, v_mid, v_sh, v_branch, i_gm, v_gate, v_vg = state
        i_reset = self.reset_current(v_in - v_csa, v_vg) - self.reset_rest
        i_out = np.interp(v_csa, self.swing_grid, self.swing_current)
        half = 2 / p.r2
        floor = 1.0 if not np.isfinite(p.replica_floor) else -np.expm1(-(v_gate - p.replica_floor) / 0.01)
        follow = np.exp(np.clip((v_csa - v_gate) / p.replica_scale, -60, 30))
        i_branch = (v_csa - v_branch) / p.r_reset_branch
        return np.array([
            -i_reset,
            i_reset - i_gm - i_out - i_branch,
            -v_cr / p.r1 - half * (v_cr - v_mid),
            half * (v_cr - v_mid) - half * (v_mid - v_sh),
            half * (v_mid - v_sh),
            i_branch,
            (p.gm * v_in - i_gm) / p.tau_gm,
            p.replica_slew * (follow - floor),
            (v_gate - v_vg) / p.filter_time,
        ])

    def kick(self, charge):
        """State just after charge (C, holes into in) arrives in a time short against the loop."""
        state = np.zeros(STATES)
        state[:NODES] = np.linalg.solve(self.capacitance[:NODES, :NODES], np.eye(NODES)[IN] * charge)
        return state

    def pulse(self, electrons, stop=8e-6, step=1e-9):
        """Time and out (V, from its baseline) after a charge of electrons."""
        time = np.minimum(np.arange(0.0, stop + step / 2, step), stop)
        scale = np.array([1e-6] * NODES + [1e-9, 1e-6, 1e-6])

        def rates(_, state):
            return self.inverse @ self.currents(state)

        solution = solve_ivp(rates, (0.0, stop), self.kick(electrons * ELECTRON), method="Radau", t_eval=time,
                             rtol=1e-6, atol=1e-3 * scale, first_step=1e-12)
        if not solution.success:
            raise RuntimeError(f"model pulse of {electrons} e-: {solution.message}")
        return solution.t, self.parameters.buffer_gain * solution.y[SH], solution.y

    def peak(self, electrons, stop=8e-6):
        """Peak at out (V, signed) and its time from the charge (s)."""
        time, out, _ = self.pulse(electrons, stop)
        before = np.linspace(-1e-6, -1e-9, 50)
        found = measure.find_peak(np.concatenate([before, time]), np.concatenate([np.zeros(50), out]), 0.0,
                                  polarity=-1)
        return found.amplitude, found.time

    def jacobian(self):
        step = np.array([1e-6] * NODES + [1e-12, 1e-6, 1e-6])
        columns = []
        for index in range(STATES):
            delta = np.zeros(STATES)
            delta[index] = step[index]
            columns.append((self.currents(delta) - self.currents(-delta)) / (2 * step[index]))
        return np.column_stack(columns)

    def transfer(self, frequency, source=IN):
        """Small-signal transfer to out: from a current into in (V/A), or from a series voltage at the
        amplifier's input (V/V) with source=GM."""
        p = self.parameters
        jacobian = self.jacobian()
        drive = np.zeros(STATES)
        drive[source] = 1.0 if source == IN else p.gm / p.tau_gm
        response = []
        for value in np.atleast_1d(frequency):
            solution = np.linalg.solve(2j * np.pi * value * self.capacitance - jacobian, drive)
            response.append(p.buffer_gain * solution[SH])
        return np.array(response)

    def noise(self, peak, peaking_time):
        """ENC (e- rms) and its terms from the series white and 1/f noise, the reset's parallel noise and
        the shaper's own noise, with the weighting coefficients of this shaper.

        The reset's noise current rises above RF's 4kT/RF in the shaper's band (MR's chain and the well
        tie), so it is taken through the parallel weighting as simulated; its equivalent white density
        is returned with the coefficients. peak is out's peak for one MIP (V) and peaking_time its time (s)."""
        p = self.parameters
        frequency = np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), 451)
        gain = abs(peak) / (MIP_ELECTRONS * ELECTRON)             # V per coulomb at the peak
        shaping = np.abs(self.transfer(frequency)) / gain          # s, current into in to normalized out
        omega = 2 * np.pi * frequency
        coefficients = weighting(frequency, omega * shaping, shaping, peaking_time)
        c_total = self.c_in + p.cf
        reset = np.exp(np.interp(np.log(frequency), np.log(p.parallel_frequency), np.log(p.parallel_noise)))
        parallel = measure.integrate_noise(frequency, reset * shaping) ** 2
        coefficients["parallel_density"] = parallel / (peaking_time * coefficients["parallel"])
        coefficients["rf_density"] = 4 * BOLTZMANN * p.temperature * self.feedback_conductance()
        terms = {
            "white": c_total ** 2 * p.noise_white * coefficients["series"] / peaking_time,
            "flicker": c_total ** 2 * p.noise_flicker * coefficients["flicker"],
            "parallel": parallel,
            "shaper": (p.shaper_noise / gain) ** 2,
        }
        electrons = {name: np.sqrt(value) / ELECTRON for name, value in terms.items()}
        return float(np.sqrt(sum(terms.values())) / ELECTRON), electrons, coefficients


def weighting(frequency, series, parallel, peaking_time):
    """Noise weighting coefficients of a shaper: series white (F_v), series 1/f (F_vf) and parallel (F_i),
    from its response to a series voltage and to a parallel current, each normalized to a unit peak
    for unit charge. An ideal CR-RC gives e^2/8, e^2/2 and e^2/8."""
    series, parallel = np.abs(series), np.abs(parallel)
    return {
        "series": peaking_time * measure.integrate_noise(frequency, series) ** 2,
        "flicker": measure.integrate_noise(frequency, series / np.sqrt(frequency)) ** 2,
        "parallel": measure.integrate_noise(frequency, parallel) ** 2 / peaking_time,
    }


def integral_nonlinearity(charges, peaks):
    """Largest deviation of the peaks from the least-squares line through zero, in % of the largest peak."""
    charges, peaks = np.asarray(charges, dtype=float), np.asarray(peaks, dtype=float)
    if charges.size < 3 or charges.shape != peaks.shape:
        raise ValueError("need at least three charges, each with a peak")
    slope = np.sum(charges * peaks) / np.sum(charges ** 2)
    return float(100 * np.max(np.abs(peaks - slope * charges)) / np.max(np.abs(peaks)))


def recovery_time(time, signal, start, limit):
    """Time after start from which |signal| stays within limit (0 if it never leaves it)."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    outside = np.nonzero((time > start) & (np.abs(signal) > limit))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == time.size - 1:
        raise ValueError("the signal has not recovered by the end of the record")
    return float(time[outside[-1] + 1] - start)


# PARAMETERS FROM THE BLOCK RUNS

def swing_table(log_text, rest_level):
    """Offsets of csa from its level and the open-loop gain there, from the amplifier run's log."""
    rows = []
    for line in log_text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "swing":
            rows.append((float(fields[1]) - rest_level, float(fields[2])))
    if len(rows) < 3:
        raise ValueError("the amplifier run printed no gain over its swing")
    offsets, gains = zip(*rows)
    return list(offsets), list(gains)


def baseline_table(log_text):
    """out at each trim code, from the shaper run's log."""
    table = {}
    for line in log_text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "baseline":
            table[int(fields[1])] = float(fields[2])
    if sorted(table) != list(range(16)):
        raise ValueError("the shaper run printed no baseline for every trim code")
    return [table[code] for code in range(16)]


def extract(folder, levels, logs, temperature):
    """Parameters from the raw files and logs of the block runs in folder."""
    from gaspar import blocks, junctions, rawfile

    def plot(name):
        return rawfile.read_plot(os.path.join(folder, name))

    found = {"temperature": temperature}
    notes = {}

    amp = plot("amp_ac.raw")
    frequency = amp.scale.real
    fit = fit_amplifier(frequency, amp["v(csa_a)"] / amp["v(in_a)"], amp["i(vshort_b)"] / amp["v(in_b)"],
                        -amp["i(vdrive_b)"] / amp["v(in_b)"])
    notes["gain_dc"] = fit.pop("gain_dc")
    found.update(fit)
    found["swing_offset"], found["swing_gain"] = swing_table(logs["amp"], levels["amp_in"])
    noise = plot("amp_noise.raw")
    found["noise_white"], found["noise_flicker"] = fit_noise(noise.scale.real, noise["inoise_spectrum"].real)

    reset = plot("reset_ac.raw")
    noise = plot("reset_noise.raw")
    found["parallel_frequency"] = list(noise.scale.real)
    found["parallel_noise"] = list(np.maximum(noise["onoise_spectrum"].real / blocks.SENSE_GAIN, 1e-21))
    found["cf"], found["c_reset_in"] = fit_feedback(reset.scale.real, reset["i(vcsa_r)"], -reset["i(vin_r)"])
    found["c_reset_csa"], found["c_reset_branch"], found["r_reset_branch"] = fit_branch(reset.scale.real,
                                                                                         -reset["i(vcsa_q)"])

    voltage, currents, junction_currents = None, [], []
    for index in range(len(blocks.GATE_SHIFTS)):
        sweep = plot(f"mr_{index}.raw")
        order = np.argsort(levels["in"] - sweep["v(csa_v)"])
        voltage = (levels["in"] - sweep["v(csa_v)"])[order]
        total = -sweep["i(vin_v)"][order]
        junction = (np.zeros_like(total) + junctions.recorded_outflow(sweep))[order]
        currents.append(list(total - junction))
        junction_currents.append(list(junction))
    found["mr_offset"] = levels["in"] - levels["csa"]
    found["mr_voltage"], found["mr_gate"] = list(voltage), list(blocks.GATE_SHIFTS)
    found["mr_current"], found["junction_current"] = currents, junction_currents
    notes["missing_nets"] = re.findall(r"^missing net (\w+)", logs.get("mr", ""), re.MULTILINE)

    steps = plot("reset_tran.raw")
    fit = fit_replica(steps.scale, [blocks.SMALL_STEP, blocks.LARGE_STEP], [steps["v(vg_s)"], steps["v(vg_l)"]],
                      blocks.STEP_TIME)
    notes["replica_misfit"] = fit.pop("misfit")
    found.update(fit)

    shaper = plot("shaper_tran.raw")
    admittance = plot("shaper_ac.raw")
    fit = fit_shaper(shaper.scale, shaper["v(csa_h)"], shaper["v(sh_h)"], -shaper["i(vcsa_h)"], shaper["v(out_h)"],
                     blocks.STEP_TIME, admittance.scale.real, -admittance["i(vcsa_h)"])
    notes["shaper_misfit"] = fit.pop("misfit")
    found.update(fit)
    spectrum = plot("shaper_noise.raw")
    found["shaper_noise"] = measure.integrate_noise(spectrum.scale.real, spectrum["onoise_spectrum"].real)
    found["baseline"] = baseline_table(logs["shaper"])
    return Parameters(**found), notes


# BENCH

def characterize(header, netlists, vdd, temperature, folder, sensor=None):
    """Run the transistor pulse and the block simulations in folder; the parameters, notes and the pulse."""
    from gaspar import blocks, rawfile

    logs = {}
    logs["pulse"] = blocks.run(blocks.pulse_deck(header, netlists, vdd, sensor=sensor), folder, "pulse")
    levels = {name[:-2]: value for name, value in blocks.figures(logs["pulse"]).items() if name.endswith("_v")}
    for net in ("in", "csa", "vg", "ir", "out"):
        if net not in levels:
            raise blocks.SimulationError(f"the pulse run printed no level of {net}")
    logs["shaper"] = blocks.run(blocks.shaper_deck(header, netlists, vdd, levels), folder, "shaper")
    levels["ir_current"] = blocks.figures(logs["shaper"])["ir_current_a"]
    logs["amp"] = blocks.run(blocks.amp_deck(header, netlists, vdd, levels), folder, "amp")
    levels["amp_in"] = blocks.figures(logs["amp"])["amp_in_v"]
    logs["reset"] = blocks.run(blocks.reset_deck(header, netlists, vdd, levels), folder, "reset")
    logs["mr"] = blocks.run(blocks.mr_deck(header, netlists, vdd, levels, levels["vg"]), folder, "mr")
    parameters, notes = extract(folder, levels, logs, temperature)
    pulse = rawfile.read_plot(os.path.join(folder, "pulse.raw"))
    return parameters, notes, levels, pulse


def transistor_peak(pulse, start=2e-6):
    """Peak of out (V, signed) and its time from the charge (s) in a transistor pulse run."""
    found = measure.find_peak(pulse.scale, pulse["v(out)"], start, polarity=-1)
    return found.amplitude, found.time


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", action="append", default=[])
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "27")))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    if not args.header:
        parser.error("no header (set SIGNOFF_HEADER or give --header)")
    netlists = args.netlist or [os.environ.get("SIGNOFF_NETLIST") or parser.error("no cell netlist")]

    try:
        parameters, notes, levels, pulse = characterize(args.header, netlists, args.vdd, args.temp + 273.15,
                                                        args.folder)
        channel = Channel(parameters)
        reference, reference_time = transistor_peak(pulse)
        peak, peak_time = channel.peak(MIP_ELECTRONS)
        peaks = [channel.peak(mips * MIP_ELECTRONS)[0] for mips in SWEEP_MIPS]
        inl = integral_nonlinearity([mips * MIP_ELECTRONS for mips in SWEEP_MIPS], peaks)
        enc, terms, coefficients = channel.noise(peak, peak_time)
    except Exception as error:          # any failed run or unreadable figure fails the bench
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in (("peak", peak), ("reference", reference), ("inl", inl), ("enc", enc)):
        if not np.isfinite(value) or (name != "inl" and value == 0):
            print(f"model bench failed: no finite {name}", file=sys.stderr)
            return 1

    with open(os.path.join(args.folder, "model_parameters.json"), "w") as handle:
        json.dump({"parameters": asdict(parameters), "notes": notes, "levels": levels,
                   "sweep": {"mips": SWEEP_MIPS, "peaks_v": peaks}}, handle, indent=1)
    error = 100 * (peak - reference) / reference
    print(f"mip_error_pct = {abs(error):.4f}")
    print(f"inl_pct = {inl:.4f}")
    print(f"mip_mv = {-peak * 1e3:.4f}")
    print(f"tpeak_us = {peak_time * 1e6:.4f}")
    print(f"enc_e = {enc:.2f}")
    print(f"transistor_mip_mv = {-reference * 1e3:.4f}")
    print(f"transistor_tpeak_us = {reference_time * 1e6:.4f}")
    print(f"note: model one-MIP peak {error:+.2f} % from the transistor pulse; ENC terms (e-) "
          + ", ".join(f"{name} {value:.1f}" for name, value in terms.items())
          + f"; weighting series {coefficients['series']:.3f}, 1/f {coefficients['flicker']:.3f}, "
          f"parallel {coefficients['parallel']:.3f}; reset noise {np.sqrt(coefficients['parallel_density']) * 1e15:.2f} "
          f"fA/rtHz equivalent white, against {np.sqrt(coefficients['rf_density']) * 1e15:.2f} from 4kT/RF")
    print(f"note: gm {parameters.gm * 1e3:.4f} mS, open-loop gain {notes['gain_dc']:.0f}, Cf {parameters.cf * 1e15:.2f} fF, "
          f"RF {1 / channel.feedback_conductance() / 1e9:.3f} GOhm, closed-loop output resistance "
          f"{(channel.c_in + parameters.cf) / (parameters.cf * parameters.gm) / 1e3:.0f} kOhm, "
          f"buffer gain {parameters.buffer_gain:.4f}, baseline at 1000b {parameters.baseline[8]:.4f} V "
          f"({(parameters.baseline[8] - args.vdd / 2) * 1e3:+.2f} mV from vdd/2)")
    print("note: reset current from in with vg held, MR's channel and the junctions: " + ", ".join(
        f"{1e12 * channel.mr_current(drop, 0.0):.3g} and {1e12 * channel.junction_current(drop, 0.0):.3g} pA "
        f"with csa {drop:.1f} V below its level" for drop in (0.0, 0.3, 0.6)))
    if notes["missing_nets"]:
        print(f"note: the reset's netlist has no net {', '.join(notes['missing_nets'])} (an extraction that LVS "
              "did not match), so the junctions on it count as MR's")
    return 0


if __name__ == "__main__":
    sys.exit(main())
