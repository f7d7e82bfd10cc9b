"""Block measurements at one corner."""

import json
import math
import pathlib

import numpy as np

CTLE_CODES = 16
GAINS = (0, 1)
TRIMS = 16
NUMBERS = ("clock_delay_s", "comparator_offset_v", "slicer_offset_v", "plate_capacitance_f",
           "plate_mismatch_a", "slicer_aperture_s", "bit_rate", "vdd", "temp")
POSITIVE = ("plate_capacitance_f", "slicer_aperture_s", "bit_rate", "vdd")
REQUIRED_SCALARS = NUMBERS + ("corner", "rc_trim", "rc_ramps_s", "dc_transfer")
DC_TRANSFER_KEYS = ("photocurrent_a", "gain", "code", "dac_codes", "vdiff_v")


class MeasurementError(ValueError):
    pass


class Response:
    """Measured complex response, evaluated anywhere from DC up.

    Extrapolation rules:
    - Between measured points the magnitude is interpolated in dB against
      log frequency, and the unwrapped phase linearly in frequency.
    - Below the lowest point the lowest point is held. At DC the response is
      the real part of the lowest point, so that the impulse response stays
      real.
    - Above the highest point the magnitude falls at 20 dB per decade and
      the phase is held.
    """

    def __init__(self, freq_hz, value, name="response"):
        self.name = name
        self.freq = np.asarray(freq_hz, dtype=float)
        self.value = np.asarray(value, dtype=complex)
        magnitude = np.maximum(np.abs(self.value), 1e-300)
        self.log_magnitude = np.log(magnitude)
        self.phase = np.unwrap(np.angle(self.value))
        self.log_freq = np.log(np.maximum(self.freq, 1e-300))

    @property
    def dc(self):
        return float(self.value[0].real)

    def __call__(self, freq_hz):
        freq = np.atleast_1d(np.asarray(freq_hz, dtype=float))
        low, high = self.freq[0], self.freq[-1]
        clipped = np.clip(freq, low, high)
        log_magnitude = np.interp(np.log(np.maximum(clipped, 1e-300)),
                                  self.log_freq, self.log_magnitude)
        phase = np.interp(clipped, self.freq, self.phase)
        above = freq > high
        log_magnitude[above] -= np.log(freq[above] / high)
        result = np.exp(log_magnitude + 1j * phase)
        result[freq <= 0] = self.dc
        return result


def read_response(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing measurement {path}")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"unreadable measurement {path}: {error}") from error

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != 3:
            raise MeasurementError(f"{path}:{number}: expected freq_hz,re,im")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
    if len(lines) < 1 or _is_number(lines[0].split(",")[0]):
        raise MeasurementError(f"{path}: header line missing")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two frequency points")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-finite value")
    freq = table[:, 0]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"{path}: frequencies must be positive and rising")
    return Response(freq, table[:, 1] + 1j * table[:, 2], name=path.stem)


def read_detector(path):
    """Detector output current against differential DC input."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing measurement {path}")
    lines = path.read_text().splitlines()
    if not lines or [word.strip() for word in lines[0].split(",")] != ["vin_v", "iout_a"]:
        raise MeasurementError(f"{path}: header must be vin_v,iout_a")
    try:
        table = np.array([[float(field) for field in line.split(",")]
                          for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 5:
        raise MeasurementError(f"{path}: need at least five vin_v,iout_a rows")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-finite value")
    return table[:, 0], table[:, 1]


def read_noise(path):
    """Output noise density at the slicer input, V/rtHz, against frequency."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing measurement {path}")
    lines = path.read_text().splitlines()
    if not lines or [word.strip() for word in lines[0].split(",")] != ["freq_hz", "v_per_rthz"]:
        raise MeasurementError(f"{path}: header must be freq_hz,v_per_rthz")
    try:
        table = np.array([[float(field) for field in line.split(",")]
                          for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2:
        raise MeasurementError(f"{path}: need at least two freq_hz,v_per_rthz rows")
    if not np.all(np.isfinite(table)) or np.any(table[:, 1] < 0):
        raise MeasurementError(f"{path}: non-finite or negative value")
    if table[0, 0] <= 0 or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: frequencies must be positive and rising")
    return table[:, 0], table[:, 1]


def _number(scalars, key, path):
    value = scalars[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{path}: {key} is not a finite number")
    return value


def read_scalars(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing measurement {path}")
    try:
        scalars = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if not isinstance(scalars, dict):
        raise MeasurementError(f"{path}: expected a JSON object")
    for key in REQUIRED_SCALARS:
        if key not in scalars:
            raise MeasurementError(f"{path}: {key} missing")

    # Check the numbers
    for key in NUMBERS:
        _number(scalars, key, path)
    for key in POSITIVE:
        if not scalars[key] > 0:
            raise MeasurementError(f"{path}: {key} must be positive")
    if scalars["clock_delay_s"] < 0:
        raise MeasurementError(f"{path}: clock_delay_s is negative")

    # Check the trim and the timer ramps
    trim = scalars["rc_trim"]
    if isinstance(trim, bool) or not isinstance(trim, int) or not 0 <= trim < TRIMS:
        raise MeasurementError(f"{path}: rc_trim must be an integer from 0 to {TRIMS - 1}")
    ramps = scalars["rc_ramps_s"]
    if not isinstance(ramps, list) or len(ramps) != TRIMS:
        raise MeasurementError(f"{path}: rc_ramps_s needs {TRIMS} values")
    for value in ramps:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{path}: rc_ramps_s holds a value that is not a positive number")

    # Check the DC transfer of both lengths
    transfer = scalars["dc_transfer"]
    for length in ("10", "50"):
        point = transfer.get(length) if isinstance(transfer, dict) else None
        if not isinstance(point, dict) or any(key not in point for key in DC_TRANSFER_KEYS):
            raise MeasurementError(f"{path}: dc_transfer of {length} m incomplete")
        if len(point["dac_codes"]) != 2 or len(point["vdiff_v"]) != 2 \
                or point["dac_codes"][0] == point["dac_codes"][1]:
            raise MeasurementError(f"{path}: dc_transfer of {length} m needs two DAC codes")
    return scalars


class Measurements:
    """Every block response of one corner, with the contract's signs checked."""

    def __init__(self, folder, noise=True):
        folder = pathlib.Path(folder)
        if not folder.is_dir():
            raise MeasurementError(f"missing measurement folder {folder}")
        self.folder = folder
        self.frontend = read_response(folder / "frontend.csv")
        self.ctle = [read_response(folder / f"ctle_code{code}.csv")
                     for code in range(CTLE_CODES)]
        self.postamp = [read_response(folder / f"postamp_gain{gain}.csv") for gain in GAINS]
        self.filter_lp = [read_response(folder / f"filter_lp_gain{gain}.csv") for gain in GAINS]
        self.filter_band = [read_response(folder / f"filter_band_gain{gain}.csv") for gain in GAINS]
        self.detector_vin, self.detector_iout = read_detector(folder / "detector.csv")
        self.scalars = read_scalars(folder / "scalars.json")
        self.noise = None
        if noise:
            self.noise = {(code, gain): read_noise(folder / f"noise_code{code}_gain{gain}.csv")
                          for code in range(CTLE_CODES) for gain in GAINS}

        # Check signs at DC
        if self.frontend.dc >= 0:
            raise MeasurementError("frontend.csv must be negative at DC (the TIA inverts)")
        for code, response in enumerate(self.ctle):
            if response.dc >= 0:
                raise MeasurementError(f"ctle_code{code}.csv must be negative at DC")
        for gain, response in enumerate(self.postamp):
            if response.dc <= 0:
                raise MeasurementError(f"postamp_gain{gain}.csv must be positive at DC")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
