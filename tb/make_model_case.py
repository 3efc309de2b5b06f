"""Typed model parameter files for the logic bench's special cases."""

import math
import pathlib
import sys

UI = 625e-12
STEP = 10e-12
TABLE_LENGTH = 280

# Typical values, typed from the datasheet's block figures and the strobe path
# budget (schematic), and from the design notes of the DLL. The slave taps'
# duty changes span the notes' least and most in the shape of the training
# bench's tt run (schematic), where an even code passes an odd stage. The
# deskew line's run from 0 at code 0 to the notes' largest at code 31, with the
# sign of that run. The preamp's delay beyond its pole and the gate's and the
# spine's duty changes are those of the training bench's channel and strobe
# decks (schematic). The falling slicer's aperture, the deskew line's fitted
# scale and the first pulse after static low are those of the training bench's
# tt run (schematic). The corners' own files are measured by make model-params.
TYPICAL = dict(temperature=27, vdd=1.8, vddq=0.5, gain=3.0, pole=1.6e9, vref63=0.290,
               aperture=61.8e-12, resolve=255e-12, trim_range=152.9e-3, pd_aperture=-54.8e-12,
               master63=775e-12, lock_code=14, stall_codes=4, slave_mux=145e-12,
               deskew_mid=1145e-12, deskew_range=515e-12, receiver=312e-12, duty=-6.8e-12,
               gate=83e-12, spine=232e-12, driver=179e-12, settle=7.4e-9,
               slave_duty_most=5.8e-12, slave_duty_least=-47.4e-12, deskew_duty_most=5.8e-12,
               preamp_delay=41.8e-12, gate_duty=-27.2e-12,
               spine_duty=-12.0e-12, aperture_fall=59.9e-12, deskew_scale=0.640, deskew_offset=264.6e-12,
               first_rise=19.9e-12, first_fall=-8.3e-12)

# Channel shape: 600 ps of flight, two equal poles that give 5 dB of loss at
# 800 MHz, 60 ohm against a 40 ohm driver, and far-end crosstalk that is the
# slope of the victim's own response times a time constant. The constant gives
# the datasheet's -32.5 dB per aggressor at 800 MHz against the victim's -5 dB,
# and its sign is that of a coupled line whose inductive coupling (0.123)
# exceeds its capacitive one (0.035).
SLAVE_DUTY_SHAPE = (0.53, 0.0, 0.71, 0.13, 0.83, 0.32, 1.0, 0.42)

FLIGHT = 600e-12
CHANNEL_POLE = 0.902e9
FEXT_TIME = -10 ** ((-32.5 + 5.0) / 20) / (2 * math.pi * 800e6)


def step_response(t, tau):
    """Two-pole step from 0 to 1."""
    if t <= 0:
        return 0.0
    x = t / tau
    return 1.0 - (1.0 + x) * math.exp(-x)


def step_slope(t, tau):
    """Slope of the two-pole step, per second."""
    if t <= 0:
        return 0.0
    x = t / tau
    return x * math.exp(-x) / tau


def master_delay(corner, code):
    """Master delay of the form a / (b + code), through the lock point."""
    lock = 1250e-12 - corner["pd_aperture"]
    top = corner["master63"]
    ratio = lock / top
    b = (63 - ratio * corner["lock_code"]) / (ratio - 1)
    a = top * (b + 63)
    return a / (b + code)


def write_case(name, corner, out, channel_pole=CHANNEL_POLE, note=None):
    swing = corner["vddq"] * 60 / (40 + 60)
    tau = 1.0 / (2 * math.pi * channel_pole)
    print("# Hand-written test input: typical values typed into tb/make_model_case.py, which writes this file", file=out)
    print(note or f"# typical values of corner {name}", file=out)
    scalars = [
        ("ui", UI), ("temperature", corner["temperature"]), ("vdd", corner["vdd"]),
        ("vddq", corner["vddq"]), ("channel_step", STEP),
        ("channel_dqs_delay", FLIGHT + 1.678 * tau),
        ("preamp_gain", corner["gain"]), ("preamp_pole_hz", corner["pole"]), ("preamp_offset", 0.0),
        ("preamp_delay", corner["preamp_delay"]),
        ("slicer_aperture", corner["aperture"]), ("slicer_aperture_fall", corner["aperture_fall"]),
        ("slicer_resolve_delay", corner["resolve"]),
        ("slicer_trim_step", corner["trim_range"] / 63), ("slicer_offset_rise", -0.38e-3),
        ("slicer_offset_fall", -0.38e-3), ("pd_aperture", corner["pd_aperture"]),
        ("pd_resolve_delay", corner["resolve"]), ("dac_settle_time", corner["settle"]),
        ("slave_ratio", 1.0), ("slave_mux_delay", corner["slave_mux"]),
        ("receiver_delay", corner["receiver"]), ("receiver_duty_error", corner["duty"]),
        ("gate_delay", corner["gate"]), ("gate_duty_change", corner["gate_duty"]),
        ("gate_enable_delay", 100e-12),
        ("spine_delay", corner["spine"]), ("spine_duty_change", corner["spine_duty"]),
        ("driver_delay", corner["driver"]),
        ("deskew_bias_delay", 1250e-12 - corner["pd_aperture"]),
        ("deskew_scale", corner["deskew_scale"]), ("deskew_scale_offset", corner["deskew_offset"]),
        ("first_pulse_rise_delay", corner["first_rise"]), ("first_pulse_fall_delay", corner["first_fall"]),
        ("drift_per_kelvin", 0.7e-12),
    ]
    for key, value in scalars:
        print(f"{key} {value:.6g}", file=out)
    for code in range(64):
        print(f"vref_volts[{code}] {corner['vref63'] * code / 63:.6g}", file=out)
    for code in range(64):
        delay = -1.0 if code < corner["stall_codes"] else master_delay(corner, code)
        print(f"master_delay[{code}] {delay:.6g}", file=out)
    for code in range(32):
        step = corner["deskew_range"] / 31
        bow = 0.04 * corner["deskew_range"] * math.sin(math.pi * code / 31)
        delay = corner["deskew_mid"] + (code - 16) * step + bow
        print(f"deskew_delay[{code}] {delay:.6g}", file=out)
    for code in range(32):
        print(f"deskew_duty_change[{code}] {0.0 - corner['deskew_duty_most'] * code / 31:.6g}", file=out)
    for code, share in enumerate(SLAVE_DUTY_SHAPE):
        change = corner["slave_duty_most"] + (corner["slave_duty_least"] - corner["slave_duty_most"]) * share
        print(f"slave_duty_change[{code}] {change:.6g}", file=out)

    # Put every slave tap on its straight line
    for code in range(8):
        print(f"slave_tap_offset[{code}] 0", file=out)
    for code in range(8):
        print(f"phase_rise_delay[{code}] {(code - 4) * 16e-12:.6g}", file=out)
        print(f"phase_fall_delay[{code}] {(code - 4) * 17e-12:.6g}", file=out)
    for i in range(TABLE_LENGTH):
        t = i * STEP - FLIGHT
        victim = swing * (step_response(t, tau) - step_response(t - UI, tau))
        cross = swing * FEXT_TIME * (step_slope(t, tau) - step_slope(t - UI, tau))
        print(f"channel_victim[{i}] {victim:.6g}", file=out)
        print(f"channel_lower[{i}] {cross:.6g}", file=out)
        print(f"channel_upper[{i}] {cross:.6g}", file=out)


# Channels of the logic bench's eye cases, the typical corner with a slower
# channel pole, chosen by measuring DQ1's PRBS7 eye with the training top
EYES = {"eye055": 0.492e9, "eye080": 0.718e9}


def write_known_eye(out):
    """Typical values with a trapezoid channel of 100 ps ramps, no crosstalk and no preamp pole or delay.

    With Vref at half the swing, every 0 V crossing lies on a bit boundary at the
    pad, so each eye is exactly one UI wide and its centre half a UI after the boundary.
    """
    corner = dict(TYPICAL, gain=1.0, pole=1e14, preamp_delay=0.0)
    lines = []

    class Collect:
        def write(self, text):
            lines.append(text)

    write_case("tt", corner, Collect(), note="# the typical corner with a trapezoid channel, whose eyes are known")
    text = "".join(lines).splitlines()
    swing = 0.3
    ramp = 100e-12
    kept = []
    for line in text:
        name = line.split(" ")[0]
        if name.startswith(("channel_victim[", "channel_lower[", "channel_upper[", "channel_dqs_delay", "vref_volts[32]")):
            continue
        kept.append(line)
    kept.append(f"channel_dqs_delay {FLIGHT + ramp / 2:.6g}")
    kept.append(f"vref_volts[32] {swing / 2:.6g}")
    for i in range(TABLE_LENGTH):
        t = i * STEP - FLIGHT
        rise = min(max(t / ramp, 0.0), 1.0)
        fall = min(max((t - UI) / ramp, 0.0), 1.0)
        kept.append(f"channel_victim[{i}] {swing * (rise - fall):.6g}")
        kept.append(f"channel_lower[{i}] 0")
        kept.append(f"channel_upper[{i}] 0")
    print("\n".join(kept), file=out)


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "tests/cases")
    path = folder / "model_eye_known.txt"
    with path.open("w") as out:
        write_known_eye(out)
    print(f"wrote {path}")

    # Broken files, which the model must refuse
    lines = []

    class Collect:
        def write(self, text):
            lines.append(text)

    write_case("tt", TYPICAL, Collect())
    typical = "".join(lines).splitlines()
    path = folder / "model_garbled.txt"
    typical[1] = "# a broken copy of the typical file, which the model must refuse"
    garbled = [line if not line.startswith("slicer_aperture ") else "slicer_aperture sixty-two picoseconds" for line in typical]
    path.write_text("\n".join(garbled) + "\n")
    print(f"wrote {path}")
    path = folder / "model_missing.txt"
    missing = [line for line in typical if not line.startswith("preamp_gain ")]
    path.write_text("\n".join(missing) + "\n")
    print(f"wrote {path}")

    for name, pole in EYES.items():
        path = folder / f"model_{name}.txt"
        with path.open("w") as out:
            write_case(f"tt with a channel pole of {pole / 1e9:.3f} GHz", TYPICAL, out, pole)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
