"""Loop parameter file of one corner: load, validate and dump."""

import copy
import json
import math
from pathlib import Path

BAND_COUNT = 16
TRIM_COUNT = 32
# a bench writes schematic or extracted; made-up marks a test input typed in by hand
SOURCES = ("schematic", "extracted", "made-up")

TOP_KEYS = (
    "generator", "corner", "source", "vdd_v", "temp_c", "ref_hz", "window_v",
    "preset_levels_v", "bands", "other_temp_c", "bands_other_temp",
    "ring_supply_gain", "buffer_delay_s_per_v", "oscillator_lag_s", "pump", "filter", "pfd", "ring_noise",
)
PUMP_KEYS = (
    "icp_up_a", "icp_down_a", "mismatch_pct", "noise_white_a2_hz", "noise_flicker_a2",
    "pulse_ratio_up", "pulse_ratio_down",
)
FILTER_KEYS = ("r_ohm", "c1_f", "c2_f", "vctrl_load_f")
PFD_KEYS = ("reset_pulse_s",)
RING_NOISE_KEYS = (
    "f0_hz", "band", "vctrl_v", "qmax_c", "isf_rms", "isf_dc", "nodes", "white_a2_hz", "flicker_a2",
)
OPTIONAL_KEYS = ("supply_transfer",)
TRANSFER_PARTS = ("ring", "buffer")
TRANSFER_KEYS = ("delay_s_per_v", "ramp_per_v", "rate_s2_per_v", "poles")


class ParamsError(ValueError):
    pass


# field checks

def _text(value, name):
    if not isinstance(value, str) or not value.strip():
        raise ParamsError(f"{name} must be a non-empty string, not {value!r}")
    return value


def _number(value, name, sign=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParamsError(f"{name} is not finite ({value})")
    if sign == "positive" and not value > 0:
        raise ParamsError(f"{name} must be positive, not {value}")
    if sign == "non-negative" and value < 0:
        raise ParamsError(f"{name} must not be negative, not {value}")
    return value


def _integer(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParamsError(f"{name} must be an integer, not {value!r}")
    if not low <= value <= high:
        raise ParamsError(f"{name} must lie in {low} to {high}, not {value}")
    return value


def _numbers(value, name, length=None, sign=None):
    if not isinstance(value, list):
        raise ParamsError(f"{name} must be a list, not {type(value).__name__}")
    if length is not None and len(value) != length:
        raise ParamsError(f"{name} must hold {length} values, not {len(value)}")
    return [_number(item, f"{name}[{i}]", sign) for i, item in enumerate(value)]


def _object(value, name, keys, optional=()):
    if not isinstance(value, dict):
        raise ParamsError(f"{name} must be an object, not {type(value).__name__}")
    missing = [key for key in keys if key not in value]
    if missing:
        raise ParamsError(f"{name} lacks {', '.join(missing)}")
    unknown = sorted(set(value) - set(keys) - set(optional))
    if unknown:
        raise ParamsError(f"{name} has unknown keys {', '.join(unknown)}")
    return value


# tuning tables

def _bands(value, name, window):
    if not isinstance(value, list):
        raise ParamsError(f"{name} must be a list, not {type(value).__name__}")
    if len(value) != BAND_COUNT:
        raise ParamsError(f"{name} must hold {BAND_COUNT} bands, not {len(value)}")

    bands = []
    for code, entry in enumerate(value):
        where = f"{name}[{code}]"
        _object(entry, where, ("band", "vctrl_v", "f_hz"))
        if _integer(entry["band"], f"{where}.band", 0, BAND_COUNT - 1) != code:
            raise ParamsError(f"{where}.band is {entry['band']}, out of code order")
        vctrl = _numbers(entry["vctrl_v"], f"{where}.vctrl_v")
        frequency = _numbers(entry["f_hz"], f"{where}.f_hz", len(vctrl), "positive")
        if len(vctrl) < 2:
            raise ParamsError(f"{where} needs at least two points, has {len(vctrl)}")
        if any(b <= a for a, b in zip(vctrl, vctrl[1:])):
            raise ParamsError(f"{where}.vctrl_v must be strictly ascending")
        if any(b <= a for a, b in zip(frequency, frequency[1:])):
            raise ParamsError(f"{where}.f_hz must rise with vctrl_v")

        # The window ends are measured points, so allow only rounding in the file.
        if vctrl[0] > window[0] + 1e-6 or vctrl[-1] < window[1] - 1e-6:
            raise ParamsError(
                f"{where}.vctrl_v spans {vctrl[0]} to {vctrl[-1]} V and misses the window ends"
            )
        bands.append({"band": code, "vctrl_v": vctrl, "f_hz": frequency})
    return bands


# supply transfer

def _transfer(value, name):
    _object(value, name, TRANSFER_PARTS)
    out = {}
    for part in TRANSFER_PARTS:
        where = f"{name}.{part}"
        entry = _object(value[part], where, TRANSFER_KEYS)
        poles = entry["poles"]
        if not isinstance(poles, list):
            raise ParamsError(f"{where}.poles must be a list, not {type(poles).__name__}")
        out[part] = {
            "delay_s_per_v": _number(entry["delay_s_per_v"], f"{where}.delay_s_per_v"),
            "ramp_per_v": _number(entry["ramp_per_v"], f"{where}.ramp_per_v"),
            "rate_s2_per_v": _number(entry["rate_s2_per_v"], f"{where}.rate_s2_per_v"),
            "poles": [],
        }
        for i, pole in enumerate(poles):
            size, tau = _numbers(pole, f"{where}.poles[{i}]", 2)
            out[part]["poles"].append([size, _number(tau, f"{where}.poles[{i}] time constant", "positive")])
    return out


# whole file

def validate(data):
    """Checked copy of a parameter dictionary, numbers as floats. Raises ParamsError."""
    _object(data, "parameter file", TOP_KEYS, OPTIONAL_KEYS)
    out = {}

    out["generator"] = _text(data["generator"], "generator")
    out["corner"] = _text(data["corner"], "corner")
    if data["source"] not in SOURCES:
        raise ParamsError(f"source must be one of {', '.join(SOURCES)}, not {data['source']!r}")
    out["source"] = data["source"]
    out["vdd_v"] = _number(data["vdd_v"], "vdd_v", "positive")
    out["temp_c"] = _number(data["temp_c"], "temp_c")
    out["ref_hz"] = _number(data["ref_hz"], "ref_hz", "positive")

    window = _numbers(data["window_v"], "window_v", 2, "positive")
    if not window[1] > window[0]:
        raise ParamsError(f"window_v must rise, not {window}")
    out["window_v"] = window
    out["preset_levels_v"] = _numbers(data["preset_levels_v"], "preset_levels_v", 4, "positive")

    out["bands"] = _bands(data["bands"], "bands", window)
    out["other_temp_c"] = _number(data["other_temp_c"], "other_temp_c")
    other_end = -40.0 if out["temp_c"] > 42.5 else 125.0
    if out["other_temp_c"] != other_end:
        raise ParamsError(
            f"other_temp_c is {out['other_temp_c']} but the other end from {out['temp_c']} C is {other_end}"
        )
    out["bands_other_temp"] = _bands(data["bands_other_temp"], "bands_other_temp", window)
    out["ring_supply_gain"] = _number(data["ring_supply_gain"], "ring_supply_gain")
    out["buffer_delay_s_per_v"] = _number(data["buffer_delay_s_per_v"], "buffer_delay_s_per_v")
    out["oscillator_lag_s"] = _number(data["oscillator_lag_s"], "oscillator_lag_s", "positive")
    if "supply_transfer" in data:
        out["supply_transfer"] = _transfer(data["supply_transfer"], "supply_transfer")

    pump = _object(data["pump"], "pump", PUMP_KEYS)
    out["pump"] = {
        "icp_up_a": _numbers(pump["icp_up_a"], "pump.icp_up_a", TRIM_COUNT, "positive"),
        "icp_down_a": _numbers(pump["icp_down_a"], "pump.icp_down_a", TRIM_COUNT, "positive"),
        "mismatch_pct": _number(pump["mismatch_pct"], "pump.mismatch_pct", "non-negative"),
        "noise_white_a2_hz": _number(pump["noise_white_a2_hz"], "pump.noise_white_a2_hz", "positive"),
        "noise_flicker_a2": _number(pump["noise_flicker_a2"], "pump.noise_flicker_a2", "non-negative"),
        "pulse_ratio_up": _number(pump["pulse_ratio_up"], "pump.pulse_ratio_up", "positive"),
        "pulse_ratio_down": _number(pump["pulse_ratio_down"], "pump.pulse_ratio_down", "positive"),
    }

    lpf = _object(data["filter"], "filter", FILTER_KEYS)
    out["filter"] = {
        "r_ohm": _number(lpf["r_ohm"], "filter.r_ohm", "positive"),
        "c1_f": _number(lpf["c1_f"], "filter.c1_f", "positive"),
        "c2_f": _number(lpf["c2_f"], "filter.c2_f", "positive"),
        "vctrl_load_f": _number(lpf["vctrl_load_f"], "filter.vctrl_load_f", "non-negative"),
    }

    pfd = _object(data["pfd"], "pfd", PFD_KEYS)
    out["pfd"] = {"reset_pulse_s": _number(pfd["reset_pulse_s"], "pfd.reset_pulse_s", "positive")}

    ring = _object(data["ring_noise"], "ring_noise", RING_NOISE_KEYS)
    out["ring_noise"] = {
        "f0_hz": _number(ring["f0_hz"], "ring_noise.f0_hz", "positive"),
        "band": _integer(ring["band"], "ring_noise.band", 0, BAND_COUNT - 1),
        "vctrl_v": _number(ring["vctrl_v"], "ring_noise.vctrl_v", "positive"),
        "qmax_c": _number(ring["qmax_c"], "ring_noise.qmax_c", "positive"),
        "isf_rms": _number(ring["isf_rms"], "ring_noise.isf_rms", "positive"),
        "isf_dc": _number(ring["isf_dc"], "ring_noise.isf_dc"),
        "nodes": _number(ring["nodes"], "ring_noise.nodes", "positive"),
        "white_a2_hz": _number(ring["white_a2_hz"], "ring_noise.white_a2_hz", "positive"),
        "flicker_a2": _number(ring["flicker_a2"], "ring_noise.flicker_a2", "non-negative"),
    }
    return out


def load(path):
    """Read and validate one corner's parameter file."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ParamsError(f"cannot read {path}: {error}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path} is not valid JSON: {error}") from None
    try:
        return validate(data)
    except ParamsError as error:
        raise ParamsError(f"{path}: {error}") from None


def dump(data, path):
    """Validate and write a parameter file; nothing is written if it fails."""
    checked = validate(copy.deepcopy(data))
    Path(path).write_text(json.dumps(checked, indent=1) + "\n", encoding="utf-8")
