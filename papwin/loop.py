# ==============================================================================
# loop.py  --  demodulated bridge current and the behavioural loop of the model
# ==============================================================================
import math
from dataclasses import dataclass

import numpy as np

from papwin import measure

F0 = measure.DRIVE_HZ
T0 = measure.PERIOD_S
OMEGA = 2 * math.pi * F0
LEAD_DEG = measure.LEAD_DEG
LAG_DEG = measure.LAG_DEG
TRIGGER_DEG = 135.0


class ModelError(ValueError):
    pass


def _complex(values, name):
    array = np.asarray(values, dtype=complex)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} is empty or holds a value that is not finite")
    return array


def _harmonics(harmonics):
    k = np.asarray(harmonics)
    if k.ndim != 1 or k.size == 0 or np.any(k < 1) or np.any(k % 2 == 0):
        raise ModelError("harmonics must be odd and positive")
    return k.astype(float)


# ------------------------------------------------------------------------------
# Demodulated bridge current
# ------------------------------------------------------------------------------

def loaded_current(y, yout, zin):
    """Bridge current into integrator1 per volt of drive, the bridge's Norton source
    y (output admittance yout) loaded by the integrator's input impedance zin."""
    y, yout, zin = _complex(y, "bridge admittance"), _complex(yout, "output admittance"), _complex(zin, "input impedance")
    return y / (1 + zin * yout)


def demodulated(current, harmonics, phase_deg):
    """DC of the bridge current under square drive of unit amplitude, demodulated by a
    square wave delayed by phase_deg: sum over odd k of 8/(pi k)^2 |I_k| cos(arg I_k + k phase)."""
    current = _complex(current, "bridge current")
    k = _harmonics(harmonics)
    if current.shape[-1] != k.size:
        raise ModelError(f"{current.shape[-1]} harmonics of current, {k.size} orders")
    weight = 8 / (math.pi * k) ** 2
    return np.sum(weight * np.abs(current) * np.cos(np.angle(current) + k * math.radians(phase_deg)), axis=-1)


def balance_mean(current, harmonics, shift_deg=0.0):
    """Share of lagging periods at which the demodulated charge balances."""
    lead = demodulated(current, harmonics, LEAD_DEG + shift_deg)
    lag = demodulated(current, harmonics, LAG_DEG + shift_deg)
    if np.any(lead == lag):
        raise ModelError("the two references give the same charge")
    return lead / (lead - lag)


# ------------------------------------------------------------------------------
# Behavioural loop
# ------------------------------------------------------------------------------
# State x = (v1, v2i): integrator1's output, and the integrating part of
# integrator2. v1 integrates the demodulated current with leak 1/tau1; v2i
# integrates w2 v1 with leak 1/tau2; the comparator sees alpha2 v1 + v2i.
# The scale of v1 drops out, because the comparator only takes a sign.

@dataclass
class Loop:
    tau1_s: float
    tau2_s: float
    w2: float
    alpha2: float
    rise_shift_deg: float = 0.0      # effective demodulation edges after their nominal phase
    fall_shift_deg: float = 0.0
    trigger_deg: float = TRIGGER_DEG
    swap_rise_deg: float = 0.0       # merged chopper's swap, ck high after the rise
    swap_fall_deg: float = 0.0

    def __post_init__(self):
        for name in ("tau1_s", "tau2_s", "w2", "alpha2"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"loop parameter {name} = {value} must be positive")
        rise, fall = self.edge_shifts
        edges = [LEAD_DEG + rise, LAG_DEG + rise]
        if not (0 < min(edges) and max(edges) < self.trigger_deg < 180):
            raise ModelError(f"the demodulation edges {edges} must fall before the trigger at {self.trigger_deg} degrees")
        if not all(-40 < shift < 40 for shift in (rise, fall)):
            raise ModelError("a demodulation edge moved by more than 40 degrees")

    @property
    def edge_shifts(self):
        """Rise and fall shifts, the clock delays and the swap together."""
        return self.rise_shift_deg + self.swap_rise_deg, self.fall_shift_deg + self.swap_fall_deg

    @property
    def rates(self):
        return 1 / self.tau1_s, 1 / self.tau2_s

    @property
    def shift_deg(self):
        """Mean delay of the demodulation edges, for the closed-form balance."""
        return 0.5 * sum(self.edge_shifts)

    def transition(self, duration):
        """e^(A t) of the state equation."""
        l1, l2 = self.rates
        e1, e2 = math.exp(-l1 * duration), math.exp(-l2 * duration)
        cross = self.w2 * (duration * e1 if abs(l2 - l1) * T0 < 1e-9 else (e1 - e2) / (l2 - l1))
        return np.array([[e1, 0.0], [cross, e2]])

    def edges(self, select):
        """Demodulation rise and fall of one period for a selected reference, in seconds."""
        phase = LAG_DEG if select else LEAD_DEG
        rise, fall = self.edge_shifts
        return ((phase + rise) / 360 * T0, (phase + 180 + fall) / 360 * T0)


def _kernel_integrals(current, k, start, stop, end, rate):
    """Integral from start to stop of e^(-rate (end - s)) i(s) ds, and of
    (end - s) e^(-rate (end - s)) i(s) ds, with i(s) = sum 4/(pi k) Im(I_k e^(j k w s))."""
    c = rate + 1j * k * OMEGA
    amplitude = 4 / (math.pi * k) * current
    first = (np.exp(c * stop) - np.exp(c * start)) / c
    second = ((end - stop) * np.exp(c * stop) - (end - start) * np.exp(c * start)) / c + first / c
    scale = math.exp(-rate * end)
    return (np.sum((amplitude * first).imag, axis=-1) * scale, np.sum((amplitude * second).imag, axis=-1) * scale)


def _forced(current, k, loop, pieces, end):
    """State at `end` from zero, driven by the current times the sign of each piece
    (start, stop, sign): the integral of e^(A (end - s)) B u(s)."""
    l1, l2 = loop.rates
    v1 = np.zeros(current.shape[:-1])
    v2 = np.zeros(current.shape[:-1])
    for start, stop, sign in pieces:
        if stop <= start:
            continue
        j1, d1 = _kernel_integrals(current, k, start, stop, end, l1)
        if abs(l2 - l1) * T0 < 1e-9:
            cross = d1
        else:
            j2, _ = _kernel_integrals(current, k, start, stop, end, l2)
            cross = (j1 - j2) / (l2 - l1)
        v1 += sign * j1
        v2 += sign * loop.w2 * cross
    return np.stack([v1, v2], axis=-1)


def _pieces(breaks, signs, start, stop):
    """Signed pieces of [start, stop) cut at the given break times."""
    edges = [start] + [t for t in breaks if start < t < stop] + [stop]
    return [(a, b, signs(0.5 * (a + b))) for a, b in zip(edges, edges[1:])]


class Modulator:
    """The loop's forced responses over the parts of one drive period, for a batch of
    bridge currents (last axis: harmonics), precomputed for both references."""

    def __init__(self, current, harmonics, loop):
        self.loop = loop
        self.k = _harmonics(harmonics)
        self.current = _complex(current, "bridge current")
        half, trigger = T0 / 2, loop.trigger_deg / 360 * T0
        self.to_trigger = loop.transition(trigger)
        self.to_half = loop.transition(half)
        # bit = 1 selects the lagging reference, so it must be chosen when the integrated
        # charge is high if that reference carries less charge
        lag, lead = (demodulated(self.current, self.k, phase) for phase in (LAG_DEG, LEAD_DEG))
        self.polarity = np.where(lag < lead, 1.0, -1.0)
        self.first, self.trigger, self.second = {}, {}, {}
        for select in (0, 1):
            rise, fall = loop.edges(select)
            # first half: low until the rise; second half: high until the fall, measured from 180 degrees
            sign_first = lambda t, rise=rise: 1.0 if t >= rise else -1.0
            sign_second = lambda t, fall=fall: 1.0 if t < fall - half else -1.0
            self.first[select] = _forced(self.current, self.k, loop, _pieces([rise], sign_first, 0, half), half)
            self.trigger[select] = _forced(self.current, self.k, loop, _pieces([rise], sign_first, 0, trigger), trigger)
            # the second half's current is that of the first, shifted by half a period: i(t + T/2)
            shifted = self.current * np.exp(1j * self.k * math.pi)
            self.second[select] = _forced(shifted, self.k, loop, _pieces([fall - half], sign_second, 0, half), half)

    def run(self, periods, state=None, select=None):
        """Bits of `periods` periods from a state (default: reset), and the final state and select."""
        batch = self.current.shape[:-1]
        x = np.zeros(batch + (2,)) if state is None else np.array(state, dtype=float)
        s = np.zeros(batch, dtype=int) if select is None else np.array(select, dtype=int)
        bits = np.zeros(batch + (periods,), dtype=int)
        alpha = self.loop.alpha2
        for n in range(periods):
            pick = s[..., None] == 1
            at_trigger = x @ self.to_trigger.T + np.where(pick, self.trigger[1], self.trigger[0])
            decision = (self.polarity * (alpha * at_trigger[..., 0] + at_trigger[..., 1]) > 0).astype(int)
            x = x @ self.to_half.T + np.where(pick, self.first[1], self.first[0])
            x = x @ self.to_half.T + np.where(decision[..., None] == 1, self.second[1], self.second[0])
            bits[..., n] = decision
            s = decision
        return bits, x, s


def sinc2_means(bits):
    """sinc2 means over the last axis of a batch of bitstreams."""
    weights = measure.sinc2_weights(bits.shape[-1])
    return bits @ weights / weights.sum()


# ------------------------------------------------------------------------------
# Parameters from the block runs
# ------------------------------------------------------------------------------

ROOM_C = 27.0


def swap_shift_s(on_ohm, island_f):
    """Edge delay from the merged chopper's swap. Each island sits one switch drop
    off the C1 plate it feeds, so joining it to the other plate steps the island
    by about four drops (differential) until the loop restores it. The island's
    own charge returns to C1 within the half period, but while the island is
    displaced the bridge's output conductance diverts part of the current after
    the edge, which looks like a later edge. That delay is R_on times Yout times
    the recovery time, and with Yout near 20 uS and a recovery near 50 ns it is
    close to R_on C_island, which is taken here as the first-order figure."""
    if not (on_ohm > 0 and island_f > 0):
        raise ModelError(f"on-resistance {on_ohm} ohm and island capacitance {island_f} F must be positive")
    return on_ohm * island_f


def loop_from_blocks(blocks, temperature=ROOM_C):
    """The behavioural loop's parameters at one chip temperature: leaks,
    integrator2, the measured edges and the merged chopper's swap."""
    def figure(name):
        return np.asarray(blocks.at(name, [temperature]))[0]

    drive = 0.5 * (figure("drive_rise_s") + figure("drive_fall_s"))
    to_degrees = 360 / T0
    a2, w2, alpha2 = figure("a2"), figure("w2"), figure("alpha2")
    tau2 = (a2 - alpha2) / w2
    if tau2 <= 0:
        raise ModelError(f"integrator2's DC gain {a2:.3g} is below its proportional gain {alpha2:.3g}")
    trigger = TRIGGER_DEG + (figure("trigger_delay_s") - drive) * to_degrees
    decided = trigger + figure("comparator_delay_s") * to_degrees
    if decided >= 180:
        raise ModelError(f"the comparator decides at {decided:.1f} degrees, after the logic takes the bit at 180")
    ohms, island = figure("on_resistance_ohm"), figure("island_capacitance_f")
    return Loop(tau1_s=float(figure("tau1_s")), tau2_s=float(tau2), w2=float(w2), alpha2=float(alpha2),
                rise_shift_deg=float((figure("ck_on_s") - drive) * to_degrees),
                fall_shift_deg=float((figure("ckb_on_s") - drive) * to_degrees),
                trigger_deg=float(trigger),
                swap_rise_deg=float(swap_shift_s(ohms[0], island) * to_degrees),
                swap_fall_deg=float(swap_shift_s(ohms[1], island) * to_degrees))


def bridge_currents(blocks, code, held_drive=False, chip=None):
    """Loaded bridge current per volt of differential drive, [temperatures, harmonics],
    each bridge temperature loaded by zin at the same chip temperature. held_drive
    takes the bridge run with the driver and vcmi held at their 27 C figures, and
    chip loads every bridge temperature with zin at that one chip temperature."""
    codes = list(np.asarray(blocks.codes).tolist())
    if code not in codes:
        raise ModelError(f"trim code {code} was not simulated")
    index = codes.index(code)
    y = blocks.bridge_y[index]
    if held_drive:
        if blocks.bridge_y_held is None:
            raise ModelError("no bridge run with the driver held at 27 C")
        y = blocks.bridge_y_held
    chips = blocks.temperatures if chip is None else np.full(len(blocks.temperatures), float(chip))
    zin = np.mean(np.asarray(blocks.at("zin", chips)), axis=1)
    return loaded_current(y, blocks.bridge_yout[index], zin)
