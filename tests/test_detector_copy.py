"""Phase detector's copy of the slicer core"""

import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SLICER = ROOT / "spice" / "slicer.sp"
DETECTOR = ROOT / "spice" / "phase_detector.sp"
CORE_START = "* Invert the clock"


def core_devices(text, stop):
    """Model and parameters of each device from the core's first comment up to the stop comment, nodes left out."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(CORE_START)]
    stops = [index for index, line in enumerate(lines) if line.startswith(stop)]
    if len(starts) != 1 or len(stops) != 1 or stops[0] <= starts[0]:
        raise ValueError(f"the core is not marked once by {CORE_START!r} and {stop!r}")
    devices = []
    for line in lines[starts[0]:stops[0]]:
        fields = line.split()
        if line.startswith("X"):
            models = [field for field in fields if field.startswith("sky130_")]
            if len(models) != 1:
                raise ValueError(f"no single kit model on {line!r}")
            devices.append([models[0]] + [field for field in fields if "=" in field])
        elif line.startswith("+"):
            if not devices:
                raise ValueError(f"a continuation line before any device: {line!r}")
            devices[-1] += [field for field in fields if "=" in field]
    if not devices:
        raise ValueError("the core holds no device")
    return devices


def test_detector_core_matches_the_slicer_core():
    print("checking that the phase detector's sampling core is the data slicer's, device for device")
    slicer = core_devices(SLICER.read_text(), "* Drive q and qb")
    detector = core_devices(DETECTOR.read_text(), "* Drive late and early")
    assert len(slicer) == len(detector)
    for slicer_device, detector_device in zip(slicer, detector):
        assert slicer_device == detector_device


def test_a_changed_width_is_told_apart():
    print("checking that a slicer core with one device widened no longer matches the detector's")
    text = SLICER.read_text()
    first = next(line for line in text.splitlines() if line.startswith("X") and " w=" in line)
    widened = text.replace(first, first.replace(" w=", " w=1", 1), 1)
    slicer = core_devices(widened, "* Drive q and qb")
    detector = core_devices(DETECTOR.read_text(), "* Drive late and early")
    assert slicer != detector


def test_a_core_without_its_marks_fails():
    print("checking that a file without the core's closing comment fails")
    with pytest.raises(ValueError):
        core_devices(SLICER.read_text(), "* No such comment")
