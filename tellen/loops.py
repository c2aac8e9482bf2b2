"""Comparator, duty and phase answers of the lane's loops, read from a corner's transfer curves."""

import json
import math
from bisect import bisect_right
from pathlib import Path

CAL_CODES = 256
FINE_CODES = 64
DCC_RANGE = (-32, 31)
RTRIM_CODES = 64

# keys with a default; every other key that a question needs must be present
OPTIONAL = {"zcmp_offset_mv": 0.0, "duty_offset_pct": 0.0, "input_duty_pct": 50.0}


class CurvesError(ValueError):
    pass


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CurvesError(f"{where}: {value!r} is not a finite number")
    return float(value)


def _numbers(value, where, length=None):
    if not isinstance(value, list) or not value:
        raise CurvesError(f"{where}: expected a non-empty list")
    numbers = [_number(item, f"{where}[{index}]") for index, item in enumerate(value)]
    if length is not None and len(numbers) != length:
        raise CurvesError(f"{where}: {len(numbers)} values for {length} codes")
    return numbers


def _codes(value, where, low, high):
    codes = _numbers(value, where)
    if any(code != int(code) or not low <= code <= high for code in codes):
        raise CurvesError(f"{where}: codes must be integers from {low} to {high}")
    codes = [int(code) for code in codes]
    if any(second <= first for first, second in zip(codes, codes[1:])):
        raise CurvesError(f"{where}: codes must ascend")
    return codes


def _interpolate(xs, ys, x, extrapolate=False):
    """Linear interpolation on ascending xs; outside them only with extrapolate."""
    if len(xs) == 1:
        if x != xs[0]:
            raise CurvesError(f"one sample at {xs[0]}, asked at {x}")
        return ys[0]
    if not extrapolate and not xs[0] <= x <= xs[-1]:
        raise CurvesError(f"{x} lies outside the samples {xs[0]} to {xs[-1]}")
    index = min(max(bisect_right(xs, x) - 1, 0), len(xs) - 2)
    x0, x1 = xs[index], xs[index + 1]
    return ys[index] + (ys[index + 1] - ys[index]) * (x - x0) / (x1 - x0)


def _resistance_at(fines, resistances, fine):
    """Follower resistance at fine, from samples at fines: 1/R^2 is linear in the current."""
    if any(not value > 0 for value in resistances):
        raise CurvesError(f"output resistances {resistances} must be positive")
    return _interpolate(fines, [value ** -2 for value in resistances], fine) ** -0.5


class Loops:
    """Answers of the comparators, duty detector and phase detector at a corner."""

    def __init__(self, curves):
        if not isinstance(curves, dict):
            raise CurvesError("curves must be a JSON object")
        self.curves = curves
        self.corner = curves.get("corner")
        self._checked = {}

    def _once(self, key, read):
        # tables are checked on first use and kept, so the curves must not change afterwards
        if key not in self._checked:
            self._checked[key] = read()
        return self._checked[key]

    def _get(self, key):
        if key in self.curves:
            return self.curves[key]
        if key in OPTIONAL:
            return OPTIONAL[key]
        raise CurvesError(f"curves of {self.corner or 'an unnamed corner'} have no {key}")

    # temperatures and cal tables

    def temps(self):
        temps = _numbers(self._get("temps_c"), "temps_c")
        if any(second <= first for first, second in zip(temps, temps[1:])):
            raise CurvesError("temps_c must ascend")
        temp_c = _number(self._get("temp_c"), "temp_c")
        if temp_c not in temps:
            raise CurvesError(f"temps_c {temps} does not hold temp_c {temp_c}")
        return temps

    def _cal_codes(self):
        codes = _codes(self._get("cal_codes"), "cal_codes", 0, CAL_CODES - 1)
        for coarse in range(CAL_CODES // FINE_CODES):
            for fine in (0, FINE_CODES - 1):
                if coarse * FINE_CODES + fine not in codes:
                    raise CurvesError(f"cal_codes lack coarse {coarse} fine {fine}")
        return codes

    def _table(self, key, temps, codes, swap=None):
        table = self._get(key)
        if not isinstance(table, list) or len(table) != len(temps):
            raise CurvesError(f"{key}: expected one table for each of {len(temps)} temperatures")
        rows = []
        for index, row in enumerate(table):
            where = f"{key}[{index}]"
            if swap is not None:
                if not isinstance(row, list) or len(row) != 2:
                    raise CurvesError(f"{where}: expected a table for SWAP 0 and one for SWAP 1")
                row = row[swap]
                where += f"[{swap}]"
            rows.append(_numbers(row, where, len(codes)))
        return rows

    def _at_cal(self, rows, codes, cal, temp_c, temps, resistance=False):
        """A table's value at cal and temp_c, within cal's coarse value. The DAC's current is linear
        in fine there, and so is the bridge. A follower's resistance goes as one over the root of
        its current, so output resistance is interpolated as 1/R^2."""
        if isinstance(cal, bool) or int(cal) != cal or not 0 <= cal < CAL_CODES:
            raise CurvesError(f"cal {cal} is not a code from 0 to {CAL_CODES - 1}")
        cal = int(cal)
        temp_c = _number(temp_c, "temperature")

        # within one coarse value only, since the DAC is not monotonic across them
        coarse = cal // FINE_CODES
        members = [index for index, code in enumerate(codes) if code // FINE_CODES == coarse]
        fines = [codes[index] % FINE_CODES for index in members]
        interpolate = _resistance_at if resistance else _interpolate
        values = [interpolate(fines, [row[index] for index in members], cal % FINE_CODES) for row in rows]
        return _interpolate(temps, values, temp_c)

    # questions

    def bridge_mv(self, cal, swap, temp_c):
        """zcal comparator input (mV) at cal, without the comparator offset."""
        if swap not in (0, 1):
            raise CurvesError(f"swap {swap} is not 0 or 1")
        temps, codes = self._once("temps_c", self.temps), self._once("cal_codes", self._cal_codes)
        rows = self._once(("cal_bridge_mv", swap), lambda: self._table("cal_bridge_mv", temps, codes, swap))
        return self._at_cal(rows, codes, cal, temp_c, temps)

    def zcmp(self, cal, swap, temp_c):
        offset = _number(self._get("zcmp_offset_mv"), "zcmp_offset_mv")
        return int(self.bridge_mv(cal, swap, temp_c) + offset > 0)

    def rout(self, cal, temp_c):
        temps, codes = self._once("temps_c", self.temps), self._once("cal_codes", self._cal_codes)
        rows = self._once("rout_ohm", lambda: self._table("rout_ohm", temps, codes))
        return self._at_cal(rows, codes, cal, temp_c, temps, resistance=True)

    def trim_bridge_mv(self, rtrim):
        if isinstance(rtrim, bool) or int(rtrim) != rtrim or not 0 <= rtrim < RTRIM_CODES:
            raise CurvesError(f"rtrim {rtrim} is not a code from 0 to {RTRIM_CODES - 1}")
        codes = _codes(self._get("rtrim_codes"), "rtrim_codes", 0, RTRIM_CODES - 1)
        if codes[0] != 0 or codes[-1] != RTRIM_CODES - 1:
            raise CurvesError("rtrim_codes must include 0 and 63")
        values = _numbers(self._get("rtrim_bridge_mv"), "rtrim_bridge_mv", len(codes))
        return _interpolate(codes, values, int(rtrim))

    def zcmp_trim(self, rtrim):
        offset = _number(self._get("zcmp_offset_mv"), "zcmp_offset_mv")
        return int(self.trim_bridge_mv(rtrim) + offset > 0)

    def duty(self, dcc):
        """Duty (%) at the main mux clock pins."""
        if isinstance(dcc, bool) or int(dcc) != dcc or not DCC_RANGE[0] <= dcc <= DCC_RANGE[1]:
            raise CurvesError(f"dcc {dcc} is not a code from {DCC_RANGE[0]} to {DCC_RANGE[1]}")
        codes = _codes(self._get("dcc_codes"), "dcc_codes", *DCC_RANGE)
        if len(codes) < 2:
            raise CurvesError("dcc_codes need at least two codes")
        duties = _numbers(self._get("duty_pct"), "duty_pct", len(codes))
        return _interpolate(codes, duties, int(dcc), extrapolate=True)

    def duty_hi(self, dcc, chop):
        if chop not in (0, 1):
            raise CurvesError(f"chop {chop} is not 0 or 1")
        duty = self.duty(dcc)
        offset = _number(self._get("duty_offset_pct"), "duty_offset_pct")
        seen = 100.0 - duty if chop else duty
        return int(seen - 50.0 + offset > 0)

    def early(self):
        value = self._get("early")
        if value not in (0, 1) or isinstance(value, bool):
            raise CurvesError(f"early {value!r} is not 0 or 1")
        return int(value)

    def input_duty(self):
        return _number(self._get("input_duty_pct"), "input_duty_pct")


def load(path):
    path = Path(path)
    try:
        curves = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CurvesError(f"cannot read curves {path}: {error}") from error
    return Loops(curves)
