# ------------------------------------------------------------------------------
# purecouple_model.py      gain, high-pass, settling, offset and noise model
# ------------------------------------------------------------------------------
import math
from dataclasses import asdict, dataclass, fields

import numpy as np

BOLTZMANN = 1.380649e-23    # J/K


@dataclass
class Servo:
    unity:  float           # gm_s / Cc, rad/s
    zeros:  tuple           # inner zeros, Hz (negative for the right half plane)
    poles:  tuple           # inner poles, Hz
    v_lin:  float           # input at which the pair steers its whole tail, V


@dataclass
class Parameters:
    gm1:            float   # input device, S
    r_half:         float   # one shunt half, R/2, ohm
    r_out:          float   # everything else at one output node, ohm
    c_out:          float   # one output node, F
    k:              float   # injector dI/dVg, S
    c_c:            float   # servo Miller capacitor, F
    normal:         Servo
    test:           Servo
    servo_offset_p: float   # outp - vcm that the servo holds, V
    servo_offset_n: float
    injector_up:    float   # most current one injector can add, A
    injector_down:  float   # most current one injector can shed, A
    pair_sid:       float   # thermal noise current of both input devices, A^2/Hz
    pair_sfl:       float   # flicker noise current of both at 1 Hz, A^2/Hz
    load_sid:       float   # both PMOS loads
    load_sfl:       float
    injector_sid:   float   # both injector channels
    injector_gm:    float   # one injector channel, S
    temperature:    float   # K

    def to_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, data):
        names = {f.name for f in fields(cls)}
        if set(data) != names:
            missing, extra = names - set(data), set(data) - names
            raise ValueError(f"parameters: missing {sorted(missing)}, unknown {sorted(extra)}")
        values = dict(data)
        for mode in ("normal", "test"):
            servo = values[mode]
            values[mode] = Servo(float(servo["unity"]), tuple(servo["zeros"]),
                                 tuple(servo["poles"]), float(servo["v_lin"]))
        for name, value in values.items():
            if name in ("normal", "test"):
                continue
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"parameters: {name} is {value!r}")
        return cls(**values)


def parallel(a, b):
    return 1 / (1 / a + 1 / b)


# ------------------------------------------------------------------------------
# Gain stage
# ------------------------------------------------------------------------------

def load_resistance(p):
    return parallel(p.r_half, p.r_out)


def output_pole_hz(p):
    return 1 / (2 * math.pi * load_resistance(p) * p.c_out)


def output_impedance(f, p):
    return load_resistance(p) / (1 + 1j * np.asarray(f, float) / output_pole_hz(p))


def open_loop_gain(f, p):
    return p.gm1 * output_impedance(f, p)


# ------------------------------------------------------------------------------
# Servo
# ------------------------------------------------------------------------------

def servo_response(f, servo):
    """Output of one servo over its input: an integrator with its inner poles."""
    s = 2j * math.pi * np.asarray(f, float)
    response = servo.unity / s
    for zero in servo.zeros:
        response = response * (1 + s / (2 * math.pi * zero))
    for pole in servo.poles:
        response = response / (1 + s / (2 * math.pi * pole))
    return response


def servo_gm(p, mode="normal"):
    return getattr(p, mode).unity * p.c_c


def highpass_corner_hz(p, mode="normal"):
    return servo_gm(p, mode) * p.k * load_resistance(p) / (2 * math.pi * p.c_c)


def loop_gain(f, p, mode="normal"):
    return p.k * output_impedance(f, p) * servo_response(f, getattr(p, mode))


def gain(f, p, mode="normal"):
    return open_loop_gain(f, p) / (1 + loop_gain(f, p, mode))


def gain_db(f, p, mode="normal"):
    return 20 * np.log10(np.abs(gain(f, p, mode)))


# ------------------------------------------------------------------------------
# Settling and offset
# ------------------------------------------------------------------------------
# Each output carries half the differential error. A servo slews at its full
# tail current while its input lies beyond v_lin, then settles with the loop's
# own time constant.

def slew_rate(p, mode="test"):
    servo = getattr(p, mode)
    return servo.v_lin * servo_gm(p, mode) / p.c_c


def time_constant(p, mode="test"):
    return 1 / (2 * math.pi * highpass_corner_hz(p, mode))


def servo_offset(p):
    return p.servo_offset_p - p.servo_offset_n


def offset_range(p):
    """Largest input offset of either sign that the injectors can take up."""
    return 2 * min(p.injector_up, p.injector_down) / p.gm1


def output_error(vos, t, p, mode="test"):
    """Differential output error t seconds after an input offset step vos."""
    servo = getattr(p, mode)
    start = p.gm1 * load_resistance(p) * abs(vos) / 2
    fall = p.k * load_resistance(p) * slew_rate(p, mode)
    t_slew = max(0.0, (start - servo.v_lin) / fall)
    if t < t_slew:
        half = start - fall * t
    else:
        half = min(start, servo.v_lin) * math.exp(-(t - t_slew) / time_constant(p, mode))
    return math.copysign(2 * half, vos)


def output_offset(vos, t, p, mode="test"):
    """Differential output offset t seconds after the step, range included."""
    excess = max(0.0, abs(vos) - offset_range(p))
    held = math.copysign(p.gm1 * load_resistance(p) * excess, vos)
    return servo_offset(p) + held + output_error(vos, t, p, mode)


def settling_time(vos, limit, p, mode="test"):
    """Time for the output error of a step vos to fall to limit."""
    servo = getattr(p, mode)
    start = p.gm1 * load_resistance(p) * abs(vos) / 2
    fall = p.k * load_resistance(p) * slew_rate(p, mode)
    half_limit = limit / 2
    if start <= half_limit:
        return 0.0
    if half_limit >= servo.v_lin:
        return (start - half_limit) / fall
    t_slew = max(0.0, (start - servo.v_lin) / fall)
    return t_slew + time_constant(p, mode) * math.log(min(start, servo.v_lin) / half_limit)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
# Every source below enters at the output nodes as the signal current does,
# so the loop and the output pole shape it as they shape the signal.

def injector_noise(p):
    """Drain noise of both degenerated injectors, A^2/Hz."""
    r_deg = 1 / p.k - 1 / p.injector_gm
    thermal = 4 * BOLTZMANN * p.temperature * r_deg * p.k ** 2
    return 2 * thermal + p.injector_sid * (p.k / p.injector_gm) ** 2


def output_current_noise(p, f=None):
    shunt = 2 * 4 * BOLTZMANN * p.temperature / p.r_half
    white = p.pair_sid + p.load_sid + injector_noise(p) + shunt
    if f is None:
        return white
    return white + (p.pair_sfl + p.load_sfl) / np.asarray(f, float)


def input_noise_density(f, p, source_ohm):
    """Input-referred differential noise, V^2/Hz, with source_ohm in each input."""
    source = 2 * 4 * BOLTZMANN * p.temperature * source_ohm
    return source + output_current_noise(p, f) / p.gm1 ** 2


def input_noise_rms(p, f_low, f_high, source_ohm):
    white = 2 * 4 * BOLTZMANN * p.temperature * source_ohm + output_current_noise(p) / p.gm1 ** 2
    flicker = (p.pair_sfl + p.load_sfl) / p.gm1 ** 2
    return math.sqrt(white * (f_high - f_low) + flicker * math.log(f_high / f_low))


# ------------------------------------------------------------------------------
# Chain
# ------------------------------------------------------------------------------
# Stage 1's parameters are fitted with stage 2, the window and its own 1.5 pF
# on its outputs, so the product of the two stages' gains carries the load.

CHAIN_GRID = np.geomspace(1.0, 10e6, 1401)     # 200 points a decade
BISECTIONS = 60


def chain_gain(f, first, second, mode="normal"):
    return gain(f, first, mode) * gain(f, second, mode)


def chain_gain_db(f, first, second, mode="normal"):
    return 20 * np.log10(np.abs(chain_gain(f, first, second, mode)))


def cascade_corner_hz(f_first, f_second):
    """Corner of two first-order high-passes in cascade.

    |H|^2 = f^4 / ((f^2 + f1^2)(f^2 + f2^2)) = 1/2 is a quadratic in f^2.
    """
    total = f_first ** 2 + f_second ** 2
    product = (f_first * f_second) ** 2
    return math.sqrt((total + math.sqrt(total ** 2 + 4 * product)) / 2)


def chain_highpass_corner_hz(first, second, mode="normal"):
    """Frequency below the band at which the chain's gain lies 3 dB under its peak.

    The servo's inner zero and pole and both output poles leave no closed form,
    so the crossing is bracketed on a log grid and bisected in log frequency.
    """
    magnitude = np.abs(chain_gain(CHAIN_GRID, first, second, mode))
    if not np.all(np.isfinite(magnitude)):
        raise ValueError("chain: gain is not finite on the grid")
    top = int(np.argmax(magnitude))
    target = magnitude[top] / math.sqrt(2)
    below = np.flatnonzero(magnitude[:top] < target)
    if not below.size:
        raise ValueError(f"chain: gain is within 3 dB of its peak down to {CHAIN_GRID[0]:g} Hz")
    low, high = math.log(CHAIN_GRID[below[-1]]), math.log(CHAIN_GRID[below[-1] + 1])
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if abs(complex(chain_gain(math.exp(middle), first, second, mode))) < target:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)
