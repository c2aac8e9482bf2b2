"""Provisional transfer curves for the logic bench, built from figures of the design notes.

They stand in until the link model writes curves from the corner runs. Figures used: cal and rtrim
codes and rphase of each corner from the README's results table; the calibration DAC, the estimated
calibrated output resistance, 0.8 mV of bridge per 1 % of output resistance and 0.45 mV per rtrim code
from the output stage note; the reference's drift of -2.0 % at -20 C and +4.8 % at 105 C from the
architecture; the output resistance at a frozen code, 5 % up from -20 to 25 C and 17 % up from 25 to
105 C, from the review's drift finding; 0.25 % of duty a dcc code from the clock path.
"""

import json
from pathlib import Path

TEMPS = [-20.0, 25.0, 105.0]
REFERENCE_DRIFT = {-20.0: 0.980, 25.0: 1.000, 105.0: 1.048}
FOLLOWER_DRIFT = {-20.0: 0.910, 25.0: 1.000, 105.0: 1.166}
BRIDGE_MV_PER_PCT = 0.8
TRIM_MV_PER_CODE = 0.45
DUTY_PCT_PER_CODE = 0.25

# corner: temperature, cal, rtrim, EARLY, estimated calibrated output resistance
CORNERS = {
    "tt": (25.0, 97, 29, 1, 50.2),
    "ss_hot": (105.0, 243, 5, 1, 52.9),
    "ss_cold": (-20.0, 110, 5, 1, 49.6),
    "ff_cold": (-20.0, 21, 56, 0, 47.6),
}


def dac_ua(code):
    return 9.94 + 7.954 * (code // 64) + 0.248 * (code % 64)


def cal_codes():
    fines = list(range(0, 64, 4)) + [63]
    return [64 * coarse + fine for coarse in range(4) for fine in fines]


def corner_curves(name):
    temp_c, cal, rtrim, early, calibrated = CORNERS[name]
    crossing_ua = dac_ua(cal) + 0.124      # the search's code sits half a step below the crossing
    codes = cal_codes()
    rout, bridge = [], []
    for temp in TEMPS:
        reference = calibrated * REFERENCE_DRIFT[temp] / REFERENCE_DRIFT[temp_c]
        scale = calibrated * FOLLOWER_DRIFT[temp] / FOLLOWER_DRIFT[temp_c]
        row = [scale * (dac_ua(code) / crossing_ua) ** -0.5 for code in codes]
        swap0 = [BRIDGE_MV_PER_PCT * 100 * (value / reference - 1) for value in row]
        rout.append([round(value, 4) for value in row])
        bridge.append([[round(value, 4) for value in swap0], [round(-value, 4) for value in swap0]])
    rtrim_codes = list(range(0, 64, 4)) + [63]
    dcc_codes = [-32, -16, 0, 16, 31]
    return {
        "note": "provisional, made by make_provisional.py from figures of the design notes; "
                "replaced by the link model's curves from the corner runs",
        "corner": name,
        "temp_c": temp_c,
        "temps_c": TEMPS,
        "rtrim_codes": rtrim_codes,
        "rtrim_bridge_mv": [round(TRIM_MV_PER_CODE * (rtrim + 0.5 - code), 4) for code in rtrim_codes],
        "cal_codes": codes,
        "cal_bridge_mv": bridge,
        "rout_ohm": rout,
        "dcc_codes": dcc_codes,
        "duty_pct": [round(49.9 + DUTY_PCT_PER_CODE * code, 4) for code in dcc_codes],
        "input_duty_pct": 50.0,
        "duty_offset_pct": 0.0,
        "zcmp_offset_mv": 0.0,
        "early": early,
    }


def main():
    folder = Path(__file__).resolve().parent
    for name in CORNERS:
        (folder / f"{name}.json").write_text(json.dumps(corner_curves(name), indent=1) + "\n")


if __name__ == "__main__":
    main()
