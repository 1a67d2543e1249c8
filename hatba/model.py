# HATBA behavioural model

import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


def _s(freq):
    return 2j * math.pi * np.asarray(freq, dtype=float)


# OTA, differential, from vx to drv

@dataclass(frozen=True)
class Ota:
    a0: float              # DC gain, V/V
    p1_hz: float           # dominant pole
    p2_hz: float           # second pole
    z_hz: float = math.inf  # compensation zero, negative in the right half-plane, inf for none
    slew_v_per_s: float = math.inf  # differential output slew rate, tail current over Cc
    f0_hz: float = math.inf  # resonant pole pair above the crossover, inf for none
    q: float = 0.5  # and its quality factor
    degeneration: float = 0.0  # share of the pair's 1/Gm held by its source resistors, 0 for a bare pair

    def __post_init__(self):
        for name in ("a0", "p1_hz", "p2_hz", "slew_v_per_s", "f0_hz", "q"):
            value = getattr(self, name)
            if not (value > 0):
                raise ModelError(f"Ota.{name} must be positive, not {value!r}")
        if not (self.degeneration < 1 and math.isfinite(self.degeneration)):
            raise ModelError(f"Ota.degeneration must be below 1, not {self.degeneration!r}")
        if math.isnan(self.z_hz) or self.z_hz == 0:
            raise ModelError(f"Ota.z_hz must be a frequency or inf, not {self.z_hz!r}")
        if math.isfinite(self.z_hz) and not math.isfinite(self.p2_hz):
            raise ModelError("a finite zero needs a finite second pole")

    def gain(self, freq):
        # A(s) = A0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)(1 + s/(w0 Q) + s^2/w0^2))
        s = _s(freq)
        wz = 2 * math.pi * self.z_hz
        numerator = 1 + s / wz if math.isfinite(wz) else 1 + 0 * s
        w0 = 2 * math.pi * self.f0_hz
        third = 1 + s / (w0 * self.q) + (s / w0) ** 2 if math.isfinite(w0) else 1 + 0 * s
        return self.a0 * numerator / ((1 + s / (2 * math.pi * self.p1_hz)) * (1 + s / (2 * math.pi * self.p2_hz))
                                      * third)

    @property
    def v_limit(self):
        # differential input at which the pair's whole tail current would flow at its small-signal Gm
        return self.slew_v_per_s / (self.a0 * 2 * math.pi * self.p1_hz)

    def pair(self, v):
        # Degenerated differential pair, i/IT = tanh(w) with
        #   v / vL = (1 - rho) w + rho tanh(w),
        # the pair's own 2 n Vt atanh(i/IT) in series with the source resistors' R i, each given as
        # its share of vL = IT/Gm. The current is returned as the input that would carry it at Gm.
        limit = self.v_limit
        if not math.isfinite(limit):
            return v
        rho, u = self.degeneration, v / limit
        w = u
        for _ in range(30):
            t = math.tanh(w)
            step = ((1 - rho) * w + rho * t - u) / ((1 - rho) + rho * (1 - t * t))
            w -= step
            if abs(step) < 1e-13 * (1 + abs(w)):
                break
        return limit * math.tanh(w)


# feedback network seen from the OTA's inputs

@dataclass(frozen=True)
class Feedback:
    r_source: float   # mixer source, per side
    r_in: float       # input resistor, per side
    r_feedback: float  # feedback resistor, per side
    pole_hz: float = math.inf  # vx node, its capacitance and Cf against the resistors
    zero_hz: float = math.inf  # Cf across the feedback resistor, 1 / (2 pi Rf Cf)

    def __post_init__(self):
        for name in ("r_in", "r_feedback", "pole_hz", "zero_hz"):
            if not (getattr(self, name) > 0):
                raise ModelError(f"Feedback.{name} must be positive")
        if not self.r_source >= 0:
            raise ModelError("Feedback.r_source must not be negative")
        if math.isfinite(self.zero_hz) and not math.isfinite(self.pole_hz):
            raise ModelError("a feedback zero needs the vx pole")

    @property
    def beta0(self):
        # share of the output fed back to vx
        return (self.r_source + self.r_in) / (self.r_source + self.r_in + self.r_feedback)

    @property
    def alpha0(self):
        # share of the source fed forward to vx
        return self.r_feedback / (self.r_source + self.r_in + self.r_feedback)

    @property
    def ideal_gain(self):
        return self.alpha0 / self.beta0

    def shape(self, freq):
        # the vx pole, which the source's share sees alone
        s = _s(freq)
        return 1 / (1 + s / (2 * math.pi * self.pole_hz)) if math.isfinite(self.pole_hz) else 1 + 0 * s

    def lead(self, freq):
        # Cf's zero, which only the output's share sees
        s = _s(freq)
        return 1 + s / (2 * math.pi * self.zero_hz) if math.isfinite(self.zero_hz) else 1 + 0 * s

    def alpha(self, freq):
        return self.alpha0 * self.shape(freq)

    def beta(self, freq):
        # beta(s) = beta0 (1 + s/zf) / (1 + s/pf)
        return self.beta0 * self.lead(freq) * self.shape(freq)


# common-mode loop

@dataclass(frozen=True)
class CommonModeLoop:
    t0: float
    p1_hz: float
    p2_hz: float

    def __post_init__(self):
        for name in ("t0", "p1_hz", "p2_hz"):
            if not (getattr(self, name) > 0):
                raise ModelError(f"CommonModeLoop.{name} must be positive")

    def loop_gain(self, freq):
        # Tcm(s) = T0 / ((1 + s/pc1)(1 + s/pc2))
        s = _s(freq)
        return self.t0 / ((1 + s / (2 * math.pi * self.p1_hz)) * (1 + s / (2 * math.pi * self.p2_hz)))


# output stages' static curves, as the o1 and the o2 that an output needs

@dataclass(frozen=True)
class OutputStage:
    c1: float  # V at o1 per V at the output, the drivers' gate
    c3: float  # V at o1 per V^3
    d1: float  # V at o2 per V at the output, the followers' gate
    d3: float  # V at o2 per V^3
    miller_ratio: float  # C1 / Cc, o1's own capacitance against the Miller capacitor

    def __post_init__(self):
        values = (self.c1, self.c3, self.d1, self.d3, self.miller_ratio)
        if not (all(math.isfinite(value) for value in values) and self.c1 != 0 and self.miller_ratio >= 0):
            raise ModelError(f"OutputStage needs finite values, a non-zero c1 and C1/Cc of 0 or more, not {values!r}")
        if self.gain_term == 0:
            raise ModelError("OutputStage's o2 and o1 terms cancel, so the stages have no gain")

    def needed(self, y):
        # o1 over c1, the leak of the dominant pole: F(y) = y + (c3/c1) y^3
        return y + (self.c3 / self.c1) * y ** 3

    @property
    def gain_term(self):
        # d1 - (1 + C1/Cc) c1, the linear part of the charge that o1 holds, per output volt
        return self.d1 - (1 + self.miller_ratio) * self.c1

    @property
    def cubic(self):
        # Above the dominant pole o1 is a capacitive divider of Cc against C1, so a gate error u
        # that the drivers need moves o2 by (1 + C1/Cc) u. The followers add theirs at o2 directly.
        # e(y) = ((1 + C1/Cc) c3 - d3) y^3 / (d1 - (1 + C1/Cc) c1)
        return ((1 + self.miller_ratio) * self.c3 - self.d3) / self.gain_term

    def error(self, y):
        return self.cubic * y ** 3

    def output(self, x):
        # the output y that solves y - e(y) = x, for the charge x on o1 in output volts
        k = self.cubic
        y = x
        for _ in range(30):
            step = (y - k * y ** 3 - x) / (1 - 3 * k * y * y)
            y -= step
            if abs(step) < 1e-14 * (1 + abs(y)):
                break
        return y

    def hd3_open(self, amplitude):
        # e(y) for y = Y cos(wt) puts cubic Y^3 / 4 at 3w against Y
        return abs(self.cubic) * amplitude ** 2 / 4


@dataclass(frozen=True)
class Noise:
    temperature_k: float
    ota_freq_hz: tuple  # OTA's differential input noise density against frequency
    ota_nv: tuple

    def __post_init__(self):
        if not self.temperature_k > 0:
            raise ModelError("Noise.temperature_k must be positive")
        if len(self.ota_freq_hz) != len(self.ota_nv) or len(self.ota_nv) == 0:
            raise ModelError("Noise needs one OTA density for each frequency")
        if not all(value >= 0 for value in self.ota_nv):
            raise ModelError("Noise.ota_nv must not be negative")

    def ota_density(self, freq):
        # log-log interpolation of the OTA's own density
        return np.exp(np.interp(np.log(freq), np.log(self.ota_freq_hz), np.log(self.ota_nv))) * 1e-9

    def resistors_v2(self, feedback):
        # Referred to the source: both sides' source and input resistors, and the feedback
        # resistors divided by the gain from source to output.
        four_kt = 4 * BOLTZMANN * self.temperature_k
        gain = feedback.ideal_gain
        return 2 * four_kt * (feedback.r_source + feedback.r_in + feedback.r_feedback / gain ** 2)

    def ota_v2(self, feedback, freq):
        # the OTA's noise reaches the output times 1/beta
        return (self.ota_density(freq) / (feedback.beta0 * feedback.ideal_gain)) ** 2

    def input_nv(self, feedback, freq):
        return np.sqrt(self.resistors_v2(feedback) + self.ota_v2(feedback, freq)) * 1e9


@dataclass(frozen=True)
class Amplifier:
    ota: Ota
    feedback: Feedback
    stage: OutputStage = None  # static nonlinearity in the time domain, none if linear

    def loop_gain(self, freq):
        # T = A beta
        return self.ota.gain(freq) * self.feedback.beta(freq)

    def closed_loop(self, freq):
        # H = alpha A / (1 + A beta), from the source to the output
        a = self.ota.gain(freq)
        return self.feedback.alpha(freq) * a / (1 + self.feedback.beta(freq) * a)

    def hd3(self, amplitude, f0):
        # the stages' error at the output, divided by the loop's |1 + T| at the third harmonic
        if self.stage is None:
            raise ModelError("HD3 needs the output stage's nonlinearity")
        return self.stage.hd3_open(amplitude) / abs(1 + self.loop_gain(3 * f0))

    def transient(self, vin, t_end, t_eval):
        # States: vx (behind the feedback pole, led by Cf's share of the output's slope),
        # f (the second pole acting on the pair's drive), g and h (the pole pair, after the
        # zero) and x (the dominant pole, the charge on o1 in output volts).
        # The degenerated pair limits the rate of x at the slew rate. The second pole and the
        # zero act ahead of the dominant pole, because a slewing Miller stage ramps o2 itself and
        # the second stage only shapes how the pair's current changes. The output y is x plus
        # the stages' error e(y), which the loop sees at once. The drivers' o1 curve takes the
        # place of y in the dominant pole's leak, so it sets the DC gain and leaves the
        # gain-bandwidth product alone.
        ota, fb, stage = self.ota, self.feedback, self.stage
        w1 = 2 * math.pi * ota.p1_hz
        w2 = 2 * math.pi * ota.p2_hz
        w0 = 2 * math.pi * ota.f0_hz
        wb = 2 * math.pi * fb.pole_hz
        lead = wb / (2 * math.pi * fb.zero_hz) if math.isfinite(fb.zero_hz) else 0.0
        ratio = ota.p2_hz / ota.z_hz if math.isfinite(ota.z_hz) else 0.0

        def output(x):
            return x if stage is None else stage.output(x)

        def leak(y):
            return y if stage is None else stage.needed(y)

        def slope(y):
            # dy/dx, from y - e(y) = x
            return 1.0 if stage is None else 1 / (1 - 3 * stage.cubic * y * y)

        def derivative(t, state):
            vx, f, g, h, x = state
            y = output(x)
            divided = fb.alpha0 * vin(t) - fb.beta0 * y
            drive = ota.pair(vx if math.isfinite(wb) else divided)
            if math.isfinite(w2):
                df = w2 * (drive - f)
                shaped = ratio * drive + (1 - ratio) * f
            else:
                df, shaped = 0.0, drive
            if math.isfinite(w0):
                dg, dh, shaped = h, w0 * w0 * (shaped - g) - w0 / ota.q * h, g
            else:
                dg = dh = 0.0
            dx = w1 * (ota.a0 * shaped - leak(y))
            dvx = wb * (divided - vx) - lead * fb.beta0 * slope(y) * dx if math.isfinite(wb) else 0.0
            return [dvx, df, dg, dh, dx]

        # start from the settled state at t = 0
        def residual(y):
            return leak(y) - ota.a0 * ota.pair(fb.alpha0 * vin(0.0) - fb.beta0 * y)

        reach = 4 * (abs(fb.alpha0 * vin(0.0)) / fb.beta0 + 1)
        y_start = brentq(residual, -reach, reach, xtol=1e-14)
        x_start = y_start - (0.0 if stage is None else stage.error(y_start))
        vx_start = fb.alpha0 * vin(0.0) - fb.beta0 * y_start
        start = [vx_start, ota.pair(vx_start), ota.pair(vx_start), 0.0, x_start]

        # LSODA takes the stiff poles far above the crossover in its stride, so the step
        # needs to follow only the gain-bandwidth product.
        solution = solve_ivp(derivative, (0.0, t_end), start, method="LSODA", t_eval=t_eval,
                             rtol=1e-8, atol=1e-10, max_step=0.25 / (w1 * ota.a0))
        if not solution.success:
            # LSODA's switch between its methods can fail on the resonant pole pair; Radau is
            # slower but stiffly stable throughout.
            solution = solve_ivp(derivative, (0.0, t_end), start, method="Radau", t_eval=t_eval,
                                 rtol=1e-8, atol=1e-10, max_step=0.25 / (w1 * ota.a0))
        if not solution.success:
            raise ModelError(f"the transient did not integrate: {solution.message}")
        return solution.t, np.array([output(x) for x in solution.y[4]])


def crossover(freq, loop):
    # first unity crossing of |T| on a fine log grid, and the phase margin there
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(loop)
    below = np.flatnonzero(magnitude < 1)
    if magnitude[0] <= 1 or below.size == 0:
        raise ModelError("the loop gain does not cross unity inside the grid")
    k = below[0]
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    f_cross = math.exp(math.log(freq[k - 1]) + fraction * (math.log(freq[k]) - math.log(freq[k - 1])))
    phase = np.unwrap(np.angle(loop))
    phase_at = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return f_cross, 180 + math.degrees(phase_at)


def grid(f_low=1e3, f_high=1e11, per_decade=400):
    decades = math.log10(f_high / f_low)
    return np.logspace(math.log10(f_low), math.log10(f_high), int(decades * per_decade) + 1)


def bandwidth(freq, response):
    # -3 dB point against the low-frequency gain
    magnitude = np.abs(response)
    below = np.flatnonzero(magnitude < magnitude[0] / math.sqrt(2))
    if below.size == 0:
        raise ModelError("the response does not fall by 3 dB inside the grid")
    k = below[0]
    target = math.log(magnitude[0] / math.sqrt(2))
    fraction = (math.log(magnitude[k - 1]) - target) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    return math.exp(math.log(freq[k - 1]) + fraction * (math.log(freq[k]) - math.log(freq[k - 1])))


# one corner's parameters, as the model bench writes them

@dataclass(frozen=True)
class Corner:
    amplifier: Amplifier
    common_mode: CommonModeLoop
    noise: Noise

    def to_dict(self):
        return {
            "ota": asdict(self.amplifier.ota),
            "feedback": asdict(self.amplifier.feedback),
            "stage": asdict(self.amplifier.stage) if self.amplifier.stage else None,
            "common_mode": asdict(self.common_mode),
            "noise": {key: list(value) if isinstance(value, tuple) else value
                      for key, value in asdict(self.noise).items()},
        }

    @classmethod
    def from_dict(cls, data):
        try:
            stage = OutputStage(**data["stage"]) if data.get("stage") else None
            amplifier = Amplifier(Ota(**data["ota"]), Feedback(**data["feedback"]), stage)
            noise = data["noise"]
            return cls(amplifier, CommonModeLoop(**data["common_mode"]),
                       Noise(noise["temperature_k"], tuple(noise["ota_freq_hz"]), tuple(noise["ota_nv"])))
        except (AttributeError, KeyError, TypeError) as error:
            raise ModelError(f"the model's parameters are incomplete: {error}") from error
