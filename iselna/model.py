from __future__ import annotations

import dataclasses
from dataclasses import dataclass

import numpy as np
import skrf
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T0 = 290.0
Z0 = 50.0
F_CENTRE = 24e9
Q_INDUCTOR = 15.0  # of every lumped inductor, at F_CENTRE
GROUND = "0"


class ModelError(Exception):
    """Model inputs or a fit that cannot give a trustworthy figure."""


def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


# NODAL NETWORK

class Nodal:
    """Node admittance matrix over a frequency grid, with uncorrelated and
    correlated noise current sources (one-sided, A^2/Hz)."""

    def __init__(self, frequency, nodes: list[str]):
        self.frequency = np.asarray(frequency, dtype=float)
        self.omega = 2 * np.pi * self.frequency
        self.index = {name: k for k, name in enumerate(nodes)}
        size = (len(self.frequency), len(nodes), len(nodes))
        self.y = np.zeros(size, dtype=complex)
        self.noise = np.zeros(size, dtype=complex)

    def _vector(self, plus: str, minus: str) -> np.ndarray:
        vector = np.zeros(len(self.index))
        if plus != GROUND:
            vector[self.index[plus]] += 1
        if minus != GROUND:
            vector[self.index[minus]] -= 1
        return vector

    def admittance(self, a: str, b: str, y, temp_c: float | None = None):
        """Two-terminal admittance; with temp_c, also its thermal noise 4kT Re(Y)."""
        vector = self._vector(a, b)
        y = np.broadcast_to(np.asarray(y, dtype=complex), self.frequency.shape)
        self.y += y[:, None, None] * np.outer(vector, vector)
        if temp_c is not None:
            self.current_noise(a, b, 4 * BOLTZMANN * (temp_c + KELVIN) * y.real)

    def transconductance(self, out_from: str, out_to: str, plus: str, minus: str, g):
        """Current g (v(plus) - v(minus)) from out_from to out_to through the source."""
        g = np.broadcast_to(np.asarray(g, dtype=complex), self.frequency.shape)
        self.y += g[:, None, None] * np.outer(self._vector(out_from, out_to),
                                              self._vector(plus, minus))

    def current_noise(self, a: str, b: str, density):
        vector = self._vector(a, b)
        density = np.broadcast_to(np.asarray(density, dtype=float), self.frequency.shape)
        self.noise += density[:, None, None] * np.outer(vector, vector)

    def block(self, nodes: list[str], y: np.ndarray, noise: np.ndarray | None = None,
              reference: str = GROUND):
        """A multi-port with its own Y and port noise-current correlation, its ports
        referred to the reference node."""
        spread = np.array([self._vector(node, reference) for node in nodes])
        self.y += np.einsum("ia,fij,jb->fab", spread, y, spread)
        if noise is not None:
            self.noise += np.einsum("ia,fij,jb->fab", spread, noise, spread)

    def reduce(self, ports: list[str]) -> tuple[np.ndarray, np.ndarray]:
        """Port Y and the correlation of the ports' short-circuit noise currents."""
        outer = [self.index[name] for name in ports]
        inner = [k for k in range(len(self.index)) if k not in outer]
        y_oo = self.y[:, outer][:, :, outer]
        if not inner:
            return y_oo, self.noise[:, outer][:, :, outer]
        y_oi = self.y[:, outer][:, :, inner]
        y_io = self.y[:, inner][:, :, outer]
        y_ii = self.y[:, inner][:, :, inner]
        gain = -y_oi @ np.linalg.inv(y_ii)
        transfer = np.concatenate([np.broadcast_to(np.eye(len(outer)), gain.shape[:1]
                                                   + (len(outer), len(outer))), gain], axis=2)
        order = outer + inner
        noise = self.noise[:, order][:, :, order]
        return y_oo + gain @ y_io, transfer @ noise @ np.conj(np.swapaxes(transfer, 1, 2))


# TWO-PORT NOISE

def noise_factor(y: np.ndarray, correlation: np.ndarray, source_admittance) -> np.ndarray:
    """Noise factor of a two-port (Y and noise-current correlation) from a source admittance.

    The ports' noise currents are moved to one equivalent current in parallel
    with the source: i = -i1 + (Y11 + Ys) / Y21 i2.
    """
    ys = np.broadcast_to(np.asarray(source_admittance, dtype=complex), y.shape[:1])
    t = np.stack([-np.ones_like(ys), (y[:, 0, 0] + ys) / y[:, 1, 0]], axis=1)
    equivalent = np.einsum("fi,fij,fj->f", t, correlation, np.conj(t)).real
    return 1 + equivalent / (4 * BOLTZMANN * T0 * ys.real)


def noise_parameters(y: np.ndarray, correlation: np.ndarray) -> dict[str, np.ndarray]:
    """Fmin, Rn and Yopt from the chain form of the noise correlation."""
    b = -1 / y[:, 1, 0]
    d = -y[:, 0, 0] / y[:, 1, 0]
    chain = np.zeros_like(y)
    chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1] = b, 1, d
    ca = chain @ correlation @ np.conj(np.swapaxes(chain, 1, 2))
    norm = 4 * BOLTZMANN * T0
    rn = ca[:, 0, 0].real / norm
    y_cor = ca[:, 1, 0] / ca[:, 0, 0]
    g_opt = np.sqrt(np.maximum(ca[:, 1, 1].real / ca[:, 0, 0].real - y_cor.imag ** 2, 0))
    y_opt = g_opt - 1j * y_cor.imag
    f_min = 1 + 2 * rn * (y_cor.real + g_opt)
    return {"f_min": f_min, "nf_min_db": 10 * np.log10(f_min), "rn": rn, "y_opt": y_opt}


# HYBRID-PI

@dataclass
class Cascode:
    """Q1 (common emitter) and Q2 (common base) as hybrid-pi devices at one bias.

    Both have 20 emitters and carry the same current, so they share gm, its
    delay, Cpi and the base current (gpi = Ib / VT). Their base resistances,
    Cmu and wiring differ.
    """
    ic: float  # A, collector current of Q1
    ib: float  # A, base current of Q1 (and of Q2)
    temp: float  # C
    gm: float  # S, with the emitter resistance folded in
    tau: float  # s, delay of gm
    cpi: float  # F
    rb1: float  # ohm
    cmu1: float  # F
    rb2: float  # ohm
    c_mid: float  # F, Q1 collector and Q2 emitter to ground
    c_out: float  # F, Q2 collector to ground
    g_out: float  # S, Q2 collector to ground
    c_ce2: float  # F, Q2 collector to emitter
    c_cb: float  # F, Q2 collector to Q1 base (wiring)
    c_ce: float  # F, Q2 collector to Q1 emitter (wiring)
    c_base: float  # F, Q1 base wiring to ground
    c_emitter: float  # F, Q1 emitter wiring to ground
    noise_rb: float = 1.0  # thermal noise of rb1 and rb2, as a share of 4kT/rb
    noise_ic: float = 1.0  # collector shot noise, as a share of 2qIc

    FITTED = ("gm", "tau", "cpi", "rb1", "cmu1", "rb2", "c_mid", "c_out", "g_out", "c_ce2",
              "c_cb", "c_ce", "c_base", "c_emitter")

    @property
    def gm_ratio(self) -> float:
        """Fitted gm over the ideal Ic / VT."""
        return self.gm * thermal_voltage(self.temp) / self.ic

    def network(self, frequency) -> Nodal:
        net = Nodal(frequency, ["b", "e", "c", "b1", "mid", "b2"])
        omega = net.omega
        gm = self.gm * np.exp(-1j * omega * self.tau)
        kt4 = 4 * BOLTZMANN * (self.temp + KELVIN)

        # Q1
        net.admittance("b", GROUND, 1j * omega * self.c_base)
        net.admittance("b", "b1", 1 / self.rb1)
        net.current_noise("b", "b1", self.noise_rb * kt4 / self.rb1)
        gpi = self.ib / thermal_voltage(self.temp)
        net.admittance("b1", "e", gpi + 1j * omega * self.cpi)
        net.admittance("b1", "mid", 1j * omega * self.cmu1)
        net.transconductance("mid", "e", "b1", "e", gm)
        net.current_noise("b1", "e", 2 * CHARGE * self.ib)
        net.current_noise("mid", "e", self.noise_ic * 2 * CHARGE * self.ic)
        net.admittance("e", GROUND, 1j * omega * self.c_emitter)
        net.admittance("mid", GROUND, 1j * omega * self.c_mid)

        # Q2
        net.admittance("b2", GROUND, 1 / self.rb2)
        net.current_noise("b2", GROUND, self.noise_rb * kt4 / self.rb2)
        net.admittance("b2", "mid", gpi + 1j * omega * self.cpi)
        net.transconductance("c", "mid", "b2", "mid", gm)
        net.current_noise("b2", "mid", 2 * CHARGE * self.ib)
        net.current_noise("c", "mid", self.noise_ic * 2 * CHARGE * self.ic)
        net.admittance("c", GROUND, self.g_out + 1j * omega * self.c_out)
        net.admittance("c", "mid", 1j * omega * self.c_ce2)

        # wiring
        net.admittance("c", "b", 1j * omega * self.c_cb)
        net.admittance("c", "e", 1j * omega * self.c_ce)
        return net

    def y(self, frequency) -> tuple[np.ndarray, np.ndarray]:
        """Three-port Y (b, e, c to ground) and its noise-current correlation."""
        return self.network(frequency).reduce(["b", "e", "c"])

    def grounded_emitter(self, frequency, load=None) -> tuple[np.ndarray, np.ndarray]:
        """Two-port (b, c) with the emitter grounded, as the noise-parameter bench has it.

        load is an admittance from c to ground beside the devices, with the thermal noise of
        its real part at the devices' temperature."""
        net = self.network(frequency)
        net.admittance("e", GROUND, 1e6)
        if load is not None:
            net.admittance("c", GROUND, load, self.temp)
        return net.reduce(["b", "c"])


# FIT

def _entry_scale(y: np.ndarray) -> np.ndarray:
    """Weights that give every entry of a multi-port Y a like share of the fit."""
    return np.sqrt(np.mean(np.abs(y) ** 2, axis=0))


def fit_cascode(frequency, y_measured: np.ndarray, ic: float, ib: float, temp: float,
                start: Cascode | None = None) -> tuple[Cascode, float]:
    """Fit the hybrid-pi cascode to a simulated three-port Y (b, e, c).

    Returns the devices and the rms relative misfit of the weighted entries.
    """
    frequency = np.asarray(frequency, dtype=float)
    y_measured = np.asarray(y_measured, dtype=complex)
    if y_measured.shape != (frequency.size, 3, 3) or frequency.size < 4:
        raise ModelError(f"need a three-port Y at 4 or more frequencies, got {y_measured.shape}")
    if not (np.all(np.isfinite(y_measured)) and np.all(np.isfinite(frequency))):
        raise ModelError("Y or frequency holds NaN or infinity")
    if not (ic > 0 and ib > 0):
        raise ModelError(f"bias currents must be positive (ic {ic}, ib {ib})")

    if start is None:
        gm = 0.8 * ic / thermal_voltage(temp)
        start = Cascode(ic=ic, ib=ib, temp=temp, gm=gm, tau=0.3e-12,
                        cpi=gm / (2 * np.pi * 250e9), rb1=5, cmu1=30e-15, rb2=5, c_mid=50e-15,
                        c_out=50e-15, g_out=1e-4, c_ce2=2e-15, c_cb=1e-15, c_ce=1e-15,
                        c_base=20e-15, c_emitter=20e-15)
    scale = _entry_scale(y_measured)

    def devices(logs):
        values = dict(zip(Cascode.FITTED, np.exp(logs)))
        return dataclasses.replace(start, ic=ic, ib=ib, temp=temp, **values)

    def residual(logs):
        error = (devices(logs).y(frequency)[0] - y_measured) / scale
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    first = np.log([getattr(start, name) for name in Cascode.FITTED])

    # Trial steps far from the fit can overflow exp(). The search rejects them, and their
    # warnings would reach the bench's output, where a warning's source line reads as a figure.
    with np.errstate(over="ignore", divide="ignore", invalid="ignore"):
        result = least_squares(residual, first, method="lm", x_scale=1.0, max_nfev=4000)
    if not result.success:
        raise ModelError(f"cascode fit did not converge: {result.message}")
    misfit = float(np.sqrt(np.mean(result.fun ** 2)))
    return devices(result.x), misfit


def fit_noise(device: Cascode, frequency, measured: list[dict],
              load=None) -> tuple[Cascode, float]:
    """Scale the base-resistance and collector noise to the simulated noise parameters
    of the grounded-emitter block (Fmin, Rn and Yopt at each frequency).

    load is what the simulated block hangs on c beside the devices (see grounded_emitter).
    Returns the devices and the rms misfit of the noise factor at the measured
    optimum and at four source admittances around it."""
    frequency = np.asarray(frequency, dtype=float)
    if len(measured) != frequency.size or frequency.size < 2:
        raise ModelError("need noise parameters at two or more frequencies, one set each")
    keys = ("f_min", "rn", "y_opt")
    if any(key not in point for point in measured for key in keys):
        raise ModelError(f"every noise-parameter set needs {keys}")
    f_min = np.array([point["f_min"] for point in measured], dtype=float)
    rn = np.array([point["rn"] for point in measured], dtype=float)
    y_opt = np.array([complex(point["y_opt"]) for point in measured])
    if not (np.all(np.isfinite(f_min)) and np.all(f_min >= 1) and np.all(rn > 0)
            and np.all(y_opt.real > 0)):
        raise ModelError("noise parameters out of range (Fmin >= 1, Rn > 0, Gopt > 0)")

    # the measured F at Yopt and at four sources around it
    sources = [y_opt * factor for factor in (1, 0.5, 2, 1 + 0.5j, 1 - 0.5j)]
    targets = [f_min + rn / ys.real * np.abs(ys - y_opt) ** 2 for ys in sources]

    def residual(logs):
        trial = dataclasses.replace(device, noise_rb=np.exp(logs[0]), noise_ic=np.exp(logs[1]))
        y, correlation = trial.grounded_emitter(frequency, load)
        return np.concatenate([noise_factor(y, correlation, ys) / target - 1
                               for ys, target in zip(sources, targets)])

    result = least_squares(residual, [0.0, 0.0], method="lm", max_nfev=400)
    if not result.success:
        raise ModelError(f"noise fit did not converge: {result.message}")
    fitted = dataclasses.replace(device, noise_rb=float(np.exp(result.x[0])),
                                 noise_ic=float(np.exp(result.x[1])))
    return fitted, float(np.sqrt(np.mean(result.fun ** 2)))


def fit_feed(frequency, y_measured) -> tuple[float, float]:
    """Conductance and capacitance of a one-port that is R parallel to C."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    y_measured = np.asarray(y_measured, dtype=complex)
    if y_measured.shape != omega.shape or omega.size < 2:
        raise ModelError("feed admittance and frequency differ in length or are too short")
    if not np.all(np.isfinite(y_measured)):
        raise ModelError("feed admittance holds NaN or infinity")
    conductance = float(np.mean(y_measured.real))
    capacitance = float(np.sum(omega * y_measured.imag) / np.sum(omega ** 2))
    if conductance <= 0 or capacitance < 0:
        raise ModelError(f"feed is not a lossy capacitance (G {conductance:g} S, "
                         f"C {capacitance:g} F)")
    return conductance, capacitance


# AMPLIFIER

@dataclass
class Passives:
    """Lumped elements of the undrawn blocks and the bias feed, at one corner."""
    cin: float  # F, DC block
    cin_r: float  # ohm
    c_bias: float  # F, wiring at the Cin-Lb junction
    g_feed: float  # S, mirror and reference seen from the Cin-Lb junction
    c_feed: float  # F
    lb: float  # H
    c_base: float  # F, wiring at Q1's base
    le: float  # H
    lc: float  # H
    c_collector: float  # F, wiring at Q2's collector
    r_damping: float  # ohm, across the tank inductor
    c1: float  # F
    c1_r: float  # ohm
    c2: float  # F
    c2_r: float  # ohm, the kit capacitor's own
    r2: float  # ohm, in series with C2
    r_shunt: float  # ohm
    c_out: float  # F, wiring at rf_out
    r_base_strap: float  # ohm, Q1's base strap, estimated from the drawing
    l_base_strap: float  # H
    r_emitter_strap: float  # ohm, Q1's emitter strap
    l_emitter_strap: float  # H
    r_return: float  # ohm, from the cascode's ground to the ground that Le returns to
    l_return: float  # H
    c_esd: float = 0.0  # F, ESD diodes at rf_in at the input's bias
    r_esd: float = 0.0  # ohm, in series with them
    c_decoupling: float = 0.0  # F, the tank's supply decoupling, from vcc to the cascode's ground
    c_decoupling_r: float = 0.0  # ohm

    def inductor(self, omega, inductance: float, strap_r: float = 0.0, strap_l: float = 0.0):
        """Series L with the loss that gives Q = 15 at 24 GHz, and a strap in series."""
        loss = 2 * np.pi * F_CENTRE * inductance / Q_INDUCTOR
        return 1 / (loss + strap_r + 1j * omega * (inductance + strap_l))


def series_capacitor(omega, capacitance: float, resistance: float = 0.0):
    return 1 / (resistance + 1 / (1j * omega * capacitance))


def amplifier(frequency, device: Cascode, passives: Passives,
              temp: float | None = None) -> tuple[skrf.Network, np.ndarray]:
    """S-parameters (50 ohm) and noise figure of the whole amplifier from an ideal supply, as
    on the sp bench, so the supply decoupling only shunts the cascode's return.

    The passives make thermal noise at temp (default: the devices' own)."""
    temp = device.temp if temp is None else temp
    net = Nodal(frequency, ["rf_in", "bias", "b", "e", "c", "rf_out", "core_vss"])
    omega, p = net.omega, passives

    if p.c_esd > 0:
        net.admittance("rf_in", GROUND, series_capacitor(omega, p.c_esd, p.r_esd), temp)
    net.admittance("rf_in", "bias", series_capacitor(omega, p.cin, p.cin_r), temp)
    net.admittance("bias", GROUND, 1j * omega * p.c_bias)
    net.admittance("bias", GROUND, p.g_feed + 1j * omega * p.c_feed, temp)
    net.admittance("bias", "b", p.inductor(omega, p.lb, p.r_base_strap, p.l_base_strap), temp)
    net.admittance("b", GROUND, 1j * omega * p.c_base)
    net.admittance("e", GROUND, p.inductor(omega, p.le, p.r_emitter_strap, p.l_emitter_strap),
                   temp)
    net.block(["b", "e", "c"], *device.y(frequency), reference="core_vss")
    net.admittance("core_vss", GROUND, 1 / (p.r_return + 1j * omega * p.l_return), temp)
    # with vcc ideal, the decoupling lies across the cascode's return
    if p.c_decoupling > 0:
        net.admittance("core_vss", GROUND,
                       series_capacitor(omega, p.c_decoupling, p.c_decoupling_r), temp)
    net.admittance("c", GROUND, p.inductor(omega, p.lc), temp)
    net.admittance("c", GROUND, 1j * omega * p.c_collector)
    net.admittance("c", GROUND, 1 / p.r_damping, temp)
    net.admittance("c", "rf_out", series_capacitor(omega, p.c1, p.c1_r), temp)
    net.admittance("rf_out", GROUND, series_capacitor(omega, p.c2, p.c2_r + p.r2), temp)
    net.admittance("rf_out", GROUND, 1 / p.r_shunt, temp)
    net.admittance("rf_out", GROUND, 1j * omega * p.c_out)

    y, correlation = net.reduce(["rf_in", "rf_out"])
    s = skrf.network.y2s(y, z0=Z0)
    network = skrf.Network(frequency=skrf.Frequency.from_f(net.frequency, unit="hz"), s=s, z0=Z0)
    nf_db = 10 * np.log10(noise_factor(y, correlation, 1 / Z0))
    return network, nf_db


# BIAS DEPENDENCE

SPAN_TOLERANCE = 1e-3  # of the current, for rounding at the span's ends


@dataclass
class Fitted:
    """Cascode fits at several currents (at vdd) and several supplies (at the middle
    current), from one corner. Parameters are interpolated in Ic and vdd; gm keeps
    its fitted share of Ic / VT when the temperature moves.

    The interpolating polynomial runs wild beyond the fitted currents, so device()
    refuses a current outside span."""
    temp: float
    vdd: float
    by_current: list[Cascode]
    by_supply: list[tuple[float, Cascode]]

    @property
    def span(self) -> tuple[float, float]:
        """Least and greatest fitted collector current (A)."""
        if not self.by_current:
            raise ModelError("the fit holds no devices against current")
        currents = [device.ic for device in self.by_current]
        return min(currents), max(currents)

    def covers(self, ic: float) -> bool:
        low, high = self.span
        return bool(low * (1 - SPAN_TOLERANCE) <= ic <= high * (1 + SPAN_TOLERANCE))

    def device(self, ic: float, temp: float | None = None, vdd: float | None = None) -> Cascode:
        if not self.covers(ic):
            low, high = self.span
            raise ModelError(f"Ic {1e3 * ic:.3f} mA lies outside the fitted span of "
                             f"{1e3 * low:.3f} to {1e3 * high:.3f} mA (fit at {self.temp:g} C)")
        temp = self.temp if temp is None else temp
        vdd = self.vdd if vdd is None else vdd
        middle = self.by_current[len(self.by_current) // 2]
        currents = np.array([device.ic for device in self.by_current])
        supplies = np.array([supply for supply, _ in self.by_supply])
        values = {}
        for name in Cascode.FITTED:
            by_current = np.array([getattr(device, name) for device in self.by_current])
            value = np.polyval(np.polyfit(currents, by_current, len(currents) - 1), ic)
            if len(supplies) > 1:
                by_supply = np.array([getattr(device, name) for _, device in self.by_supply])
                fit = np.polyfit(supplies, by_supply, len(supplies) - 1)
                value += np.polyval(fit, vdd) - np.polyval(fit, self.vdd)
            values[name] = float(value)
        values["gm"] *= thermal_voltage(self.temp) / thermal_voltage(temp)
        return dataclasses.replace(middle, ic=ic, ib=middle.ib * ic / middle.ic, temp=temp,
                                   **values)

    def to_json(self) -> dict:
        return {"temp": self.temp, "vdd": self.vdd,
                "by_current": [dataclasses.asdict(device) for device in self.by_current],
                "by_supply": [[supply, dataclasses.asdict(device)]
                              for supply, device in self.by_supply]}

    @classmethod
    def from_json(cls, data: dict) -> "Fitted":
        try:
            return cls(temp=float(data["temp"]), vdd=float(data["vdd"]),
                       by_current=[Cascode(**device) for device in data["by_current"]],
                       by_supply=[(float(supply), Cascode(**device))
                                  for supply, device in data["by_supply"]])
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"model parameters are incomplete or garbled: {error}") from error
