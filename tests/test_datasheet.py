"""The datasheet generator: run folders, pending reasons, pins and registers."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
SCRIPT = ROOT / "scripts" / "datasheet.py"
spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)
DatasheetError = datasheet.DatasheetError


def case_config():
    return datasheet.load_config(CASES, CASES / "config.toml")


def case_run(folder=CASES):
    return datasheet.read_run(case_config(), folder)


def copy_case(tmp_path):
    shutil.copytree(CASES / "spec", tmp_path / "spec")
    return tmp_path


def write_log(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(text)


# rows and their figures

def test_row_figures_per_corner():
    rows = {row.name: row for row in case_run().rows}
    assert rows["eye_height"].figures == {"tt": "", "ss_hot": "252.4"}
    assert rows["eye_height"].limit == "at least 150" and rows["eye_height"].unit == "mVppd"
    assert rows["rout_low"].figures == {"tt": "46.63 to 50.58", "ss_hot": "42.96 to 48.54"}
    assert rows["rout_low"].statistic == "mean ± 3σ of 8 mismatch samples"
    assert rows["return_loss_4g"].figures["ss_hot"] == "4.799 (lbond=0.4n), 6.04 (lbond=1.2n)"
    assert rows["overshoot"].figures == {"tt": "", "ss_hot": ""} and rows["overshoot"].stretch


def test_rows_keep_the_table_order():
    assert [row.name for row in case_run().rows] == ["eye_height", "rout_low", "return_loss_4g", "eye_width_1e12",
                                                     "logic_bench", "overshoot"]


def test_source_labels():
    rows = {row.name: row for row in case_run().rows}
    assert rows["rout_low"].source == "schematic"
    assert rows["return_loss_4g"].source == "extracted"
    assert rows["eye_width_1e12"].source == "model"
    assert rows["logic_bench"].source == "bench"
    assert rows["overshoot"].source == ""


def test_extracted_cells_come_from_the_runs():
    rows = {row.name: row for row in case_run().rows}
    assert datasheet.extracted_cells(CASES / "spec") == {"driver": set(), "lane": {"tx_driver"}, "model": set()}
    assert rows["eye_height"].source == "extracted tx_driver, schematic rest"


def test_source_label_of_each_netlist():
    def value(netlist):
        return datasheet.Value("row", "tt", "", 1.0, "dB", netlist)

    assert datasheet.source_label("Return loss", [value("configured")], ["tx_driver"], {"tx_driver"}) == "extracted"
    assert datasheet.source_label("Return loss", [value("layout")], ["tx_driver"], set()) == "extracted"
    assert datasheet.source_label("De-emphasis", [value("schematic")], ["tx_driver", "zcal"], set()) == "schematic"
    assert datasheet.source_label("Logic", [value("configured")], [], set()) == "bench"
    assert datasheet.source_label("Eye width (model)", [value("schematic")], ["tx_driver"], {"tx_driver"}) == "model"


def test_runs_that_disagree_on_extracted_cells_fail(tmp_path):
    copy_case(tmp_path)
    (tmp_path / "spec" / "lane" / "tt" / "cells.spice").write_text("* The cells of bench lane\n* tx_driver\n")
    with pytest.raises(DatasheetError, match="different cells extracted"):
        case_run(tmp_path)


def test_numbers_keep_four_digits():
    assert datasheet.number(252.415) == "252.4"
    assert datasheet.number(0.868361) == "0.8684"
    assert datasheet.number(130.0) == "130"
    assert datasheet.number(-1.4777) == "-1.478"
    assert datasheet.number(0.0) == "0"


def test_where_splits_corner_and_qualifier():
    corners = ["tt", "ss_hot"]
    assert datasheet.parse_where("ss_hot, 3sigma of 8 samples", corners) == ("ss_hot", "3sigma of 8 samples")
    assert datasheet.parse_where("tt lbond=1.2n", corners) == ("tt", "lbond=1.2n")
    assert datasheet.parse_where("tt", corners) == ("tt", "")
    with pytest.raises(ValueError):
        datasheet.parse_where("ff_cold", corners)


# missing and garbled inputs

def test_missing_table_fails(tmp_path):
    copy_case(tmp_path)
    (tmp_path / "spec" / "table.md").unlink()
    with pytest.raises(DatasheetError, match="table.md is missing"):
        case_run(tmp_path)


GARBLED = [
    ("table.md", "| Logic bench failures | at most 0 | 0 | cases | tt | 0 | 0 | met |",
     "| Logic bench failures | at most 0 | 0 |", "3 cells"),
    ("table.md", "Far-end eye height", "Far-end eye heigth", "in no"),
    ("values.csv", "252.415", "252.4.15", "values.csv:2"),
    ("values.csv", "eye_height,ss_hot", "eye_height,ff_cold", "no corner"),
    ("values.csv", "252.415,mVppd,schematic", "252.415,mVppd,guessed", "netlist"),
]


@pytest.mark.parametrize("name, old, new, message", GARBLED)
def test_garbled_input_fails(tmp_path, name, old, new, message):
    copy_case(tmp_path)
    path = tmp_path / "spec" / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(DatasheetError, match=message):
        case_run(tmp_path)


def test_missing_cpu_line_fails(tmp_path):
    copy_case(tmp_path)
    write_log(tmp_path / "spec" / "lane" / "tt", "lane bench failed: ngspice exited\n")
    with pytest.raises(DatasheetError, match="0 cpu_s lines"):
        case_run(tmp_path)


def test_missing_command_log_fails(tmp_path):
    copy_case(tmp_path)
    (tmp_path / "spec" / "lane" / "ss_hot" / "command.log").unlink()
    with pytest.raises(DatasheetError, match="command.log is missing"):
        case_run(tmp_path)


def test_bench_without_runs_fails(tmp_path):
    copy_case(tmp_path)
    shutil.rmtree(tmp_path / "spec" / "lane")
    with pytest.raises(DatasheetError, match="no run of bench lane"):
        case_run(tmp_path)


def test_missing_run_folder_exits_1(tmp_path, capsys):
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASES / "config.toml", tmp_path / "signoff" / "case.toml")
    assert datasheet.main(["--root", str(tmp_path), "--run", str(tmp_path / "build"), "--commit", "0000000"]) == 1
    assert "no run of configuration case" in capsys.readouterr().err


# CPU time

@pytest.mark.parametrize("first, second", [(900.0, 1200.0), (1200.0, 900.0)])
def test_cpu_least_and_greatest_in_either_order(tmp_path, first, second):
    write_log(tmp_path / "lane" / "ss_hot", f"lane_cpu_s = 5000\ncpu_s = {first}\n")
    write_log(tmp_path / "lane" / "tt", f"cpu_s = {second}\n")
    assert datasheet.bench_cpu(tmp_path) == {"lane": (900.0, 1200.0, 2, 2100.0)}


def test_case_cpu():
    assert case_run().cpu == {"driver": (359.206, 390.1, 2, 749.306), "driver, mismatch samples": (101.5, 101.5, 1, 101.5),
                              "lane": (1115.25, 1182.5, 2, 2297.75),
                              "model": (286.4, 301.9, 2, 588.3)}


def test_cpu_table_totals():
    text = "\n".join(datasheet.cpu_table([case_run()], with_configuration=False))
    assert "| driver | 2 | 359 | 390 | 749 |" in text
    assert "| driver, mismatch samples | 1 | 102 | 102 | 102 |" in text
    assert "| lane | 2 | 1115 | 1182 | 2298 |" in text
    assert "3737 CPU s in all (62.3 CPU minutes)" in text


# energy by rail

def test_rails_of_the_case():
    energy, rails = datasheet.energy_by_rail(case_run().lane_figures)
    assert rails == ["vdda", "vddd", "vdddrv"]
    assert energy["tt"] == {"total": 27.2, "vdda": 13.6, "vddd": 2.7, "vdddrv": 10.9}


def test_runs_without_rails_give_the_total_alone():
    energy, rails = datasheet.energy_by_rail({"tt": {"energy_pj_per_bit": 27.2}})
    assert rails == [] and energy == {"tt": {"total": 27.2}}


def test_rails_that_miss_the_total_fail():
    figures = {"energy_pj_per_bit": 27.2, "energy_vdda_pj_per_bit": 13.6, "energy_vdddrv_pj_per_bit": 10.9}
    with pytest.raises(DatasheetError, match="add up"):
        datasheet.energy_by_rail({"tt": figures})


def test_lane_run_without_energy_fails():
    with pytest.raises(DatasheetError, match="energy_pj_per_bit"):
        datasheet.energy_by_rail({"tt": {"eye_height_mvppd": 331.2}})


# pending reasons

def test_pending_reason_by_key_and_pattern():
    entries = datasheet.read_pending(CASES / "pending")
    assert datasheet.pending_reason(entries, "tellen", "rout_low").endswith("42.96 ohm at ss_hot")
    assert datasheet.pending_reason(entries, "tellen", "return_loss_4g").startswith("missed on the extracted")
    assert datasheet.pending_reason(entries, "tx_driver", "rout_low") is None
    assert datasheet.pending_reason(entries, "tellen", "overshoot") is None


def test_pending_key_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("tellen:spec:rout_low\n")
    with pytest.raises(DatasheetError, match="without its reason"):
        datasheet.read_pending(path)


def test_unmet_statuses():
    assert not datasheet.unmet("met on the schematic")
    assert not datasheet.unmet("met")
    assert datasheet.unmet("missed on the schematic")
    assert datasheet.unmet("not measured (stretch)")


# pins and registers of the project's own sources

def test_lane_pins():
    pins = {datasheet.pin_name(pin.names): pin for pin in datasheet.lane_pins(datasheet.Hierarchy(ROOT))}
    assert pins["CLKP"].direction == "input" and "clk_in CLKP" in pins["CLKP"].reaches
    assert pins["W[15:0]"].direction == "input"
    assert pins["CK250"].direction == "output"
    assert pins["ZCMP"].direction == "output"
    assert pins["PADP"].direction == "inout"
    assert pins["VDDDRV"].direction == "supply" and pins["VSS"].direction == "ground"
    assert datasheet.reaches_text(pins["rtrim[5:0]"].reaches) == "tx_driver rtrim[5:0], zcal rtrim[5:0]"


def test_driver_rail_feeds_the_driver_and_bridge():
    hierarchy = datasheet.Hierarchy(ROOT)
    assert datasheet.rail_blocks(hierarchy, "VDDDRV") == {"tx_driver": 1, "zcal": 1}


def test_registers():
    registers = {(register.name, register.field): register
                 for register in datasheet.read_registers(ROOT / "rtl" / "regs.sv", ROOT / "doc" / "logic.md")}
    amp = registers[("DRIVE", "amp")]
    assert (amp.address, amp.bits, amp.width, amp.reset, amp.access) == (0x04, "2:0", 3, "7", "read/write")
    assert registers[("PRESETS", "presets")].reset == "0xBA976420"
    chop = registers[("DCC", "dcc_chop1")]
    assert (chop.address, chop.bits, chop.access) == (0x48, "21:16", "read-only")
    assert registers[("STATUS", "fail_cause")].bits == "10:8"


def test_read_map_of_the_wrong_width_fails(tmp_path):
    source = (ROOT / "rtl" / "regs.sv").read_text()
    garbled = source.replace("RTRIM:    prdata = {26'd0, rtrim};", "RTRIM:    prdata = {25'd0, rtrim};")
    assert garbled != source
    (tmp_path / "regs.sv").write_text(garbled)
    with pytest.raises(DatasheetError, match="31 bits"):
        datasheet.read_registers(tmp_path / "regs.sv", ROOT / "doc" / "logic.md")


def test_unmet_rows_with_their_reasons():
    run = case_run()
    run.config.name = "tellen"
    lines = datasheet.unmet_list([run], datasheet.read_pending(CASES / "pending"))
    assert len(lines) == 3
    assert lines[0].startswith("- Output resistance, lowest (tellen rout_low, missed on the schematic): unmet after")
    assert lines[1].endswith("missed on the extracted layout: 4.80 dB at ss_hot")
    assert lines[2].endswith("(tellen overshoot, not measured (stretch)): failed, no reason on record")


def test_energy_table_gives_each_rail_and_its_share():
    text = "\n".join(datasheet.energy_section([case_run()], {"VDDDRV": {"tx_driver": 1, "zcal": 1}}))
    assert "| total | 27.2 | 22.7 |" in text
    assert "| VDDA | 13.6 (50 %) | 11.5 (51 %) |" in text
    assert "| VDDDRV | 10.9 (40 %) | 9 (40 %) |" in text
    assert "| VDDDRV | tx_driver (1), zcal (1) |" in text
    assert "print no figure by rail" not in text


# amplitude at every code

def test_amplitude_at_every_code_and_corner():
    text = "\n".join(datasheet.amplitude_section([case_run()]))
    assert "| amp | tt | ss_hot |" in text
    assert "| 0 | 178 | 148.2 |" in text
    assert "| 7 | 699 | 575.3 |" in text


def test_samples_are_no_nominal_runs():
    assert sorted(case_run().nominal["driver"]) == ["ss_hot", "tt"]


@pytest.mark.parametrize("change", ["drop", "blank"])
def test_missing_swing_fails(tmp_path, change):
    copy_case(tmp_path)
    log = tmp_path / "spec" / "driver" / "ss_hot" / "command.log"
    text = log.read_text()
    line = "swing_amp3_mvppd = 333.0\n"
    assert line in text
    log.write_text(text.replace(line, "" if change == "drop" else "swing_amp3_mvppd =\n"))
    with pytest.raises(DatasheetError, match="driver run at ss_hot prints no swing_amp3_mvppd"):
        datasheet.amplitude_section([case_run(tmp_path)])


def test_missing_driver_corner_fails(tmp_path):
    copy_case(tmp_path)
    shutil.rmtree(tmp_path / "spec" / "driver" / "tt")
    with pytest.raises(DatasheetError, match="no driver run without mismatch at tt"):
        datasheet.amplitude_section([case_run(tmp_path)])


def test_bench_corners_follow_the_rows_that_read_the_bench():
    config = datasheet.Config("case", "models", ["tt", "ss_hot", "hot_only"], [
        {"name": "a", "figure": "driver.rout_min_ohm", "corners": ["ss_hot", "tt"]},
        {"name": "b", "figure": "lane.bit_errors", "corners": ["tt", "ss_hot", "hot_only"]},
        {"name": "c", "figure": "drivers.other", "corners": ["hot_only"]}], [])
    assert datasheet.bench_corners(config, "driver") == ["tt", "ss_hot"]
    assert datasheet.bench_corners(config, "lane") == ["tt", "ss_hot", "hot_only"]
    assert datasheet.bench_corners(config, "model") == []


def test_corner_without_driver_rows_or_run_is_left_blank():
    run = case_run()
    config = run.config
    run.config = datasheet.Config(config.name, config.kind, config.corners + ["hot_only"], config.rows,
                                  config.benches)
    swing = datasheet.corner_figures(run, "driver", ["swing_amp0_mvppd"])
    assert list(swing) == config.corners


# README results

README = f"""# Project

Opening.

## Results

{datasheet.README_BEGIN}
| typed | table |
{datasheet.README_END}

![picture](doc/picture.png)
"""


def test_readme_section_of_the_case():
    section = datasheet.readme_section([case_run()], "0000000")
    assert section.startswith("<!-- run: 0000000 config@")
    assert "| Far-end eye height, mVppd | at least 150 mVppd (ss_hot) | 331.2 | 252.4 |" in section
    assert "| Model's eye height, mVppd (error) |  | 329.1 (0.634 %) | 266 (5.382 %) |" in section
    assert "| Output resistance without mismatch, ohm |  | 49.01 to 51.53 | 49.53 to 53.19 |" in section
    assert "| Static swing at amp 0 and amp 7, mVppd |  | 178, 699 | 148.2, 575.3 |" in section
    assert "| Codes: rtrim, cal, dcc, rphase, post |  | 31, 82, 0, 1, 9 | 5, 161, 0, 1, 9 |" in section
    assert "| Eye width at 1e-12, UI, model estimate | at least 0.45 UI | 0.6943 | 0.7715 |" in section
    assert "| Output resistance, lowest (mean ± 3σ of 8 mismatch samples) | at least 45 ohm | 46.63 to 50.58 " \
           "| 42.96 to 48.54 | config, missed on the schematic |" in section
    assert "Overshoot" not in section


def test_readme_rewrite_keeps_the_rest():
    section = datasheet.readme_section([case_run()], "0000000")
    text = datasheet.replace_readme(README, section)
    before, found, after = datasheet.readme_parts(text)
    assert found == section
    assert before == README.split(datasheet.README_BEGIN)[0]
    assert after == README.split(datasheet.README_END)[1]
    assert datasheet.replace_readme(text, section) == text


@pytest.mark.parametrize("broken", [README.replace(datasheet.README_END, ""),
                                    README + datasheet.README_BEGIN + "\n",
                                    README.replace(datasheet.README_BEGIN + "\n", datasheet.README_BEGIN + " ")])
def test_readme_without_its_markers_fails(broken):
    with pytest.raises(DatasheetError, match="marker"):
        datasheet.replace_readme(broken, "section")


def case_outputs(run, commit="0000000"):
    """A datasheet head and README from one case run, as the generator writes their run lines."""
    datasheet_text = f"<!-- run: {datasheet.run_stamp([run], commit)} -->\n# datasheet\n"
    section = datasheet.readme_section([run], commit)
    return datasheet_text, section, datasheet.replace_readme(README, section)


def test_readme_equals_what_the_run_gives():
    datasheet_text, section, readme = case_outputs(case_run())
    stamp = datasheet.check_outputs(readme, datasheet_text, (datasheet_text, section))
    assert stamp == datasheet.run_stamp([case_run()], "0000000")


def test_edited_readme_fails_the_check():
    datasheet_text, section, readme = case_outputs(case_run())
    edited = readme.replace("| 331.2 | 252.4 |", "| 331.2 | 262.4 |")
    assert edited != readme
    with pytest.raises(DatasheetError, match="README's results differ"):
        datasheet.check_outputs(edited, datasheet_text, (datasheet_text, section))


def test_readme_of_another_run_fails_the_check(tmp_path):
    copy_case(tmp_path)
    log = tmp_path / "spec" / "lane" / "tt" / "command.log"
    log.write_text(log.read_text().replace("eye_height_mvppd = 331.2", "eye_height_mvppd = 331.3"))
    datasheet_text, _, _ = case_outputs(case_run())
    _, _, other_readme = case_outputs(case_run(tmp_path))
    with pytest.raises(DatasheetError, match="come from run"):
        datasheet.check_outputs(other_readme, datasheet_text)


def test_readme_without_run_line_fails_the_check():
    datasheet_text, _, _ = case_outputs(case_run())
    with pytest.raises(DatasheetError, match="names 0 runs"):
        datasheet.check_outputs(README, datasheet_text)


def test_readme_needs_every_figure(tmp_path):
    copy_case(tmp_path)
    log = tmp_path / "spec" / "lane" / "ss_hot" / "command.log"
    log.write_text(log.read_text().replace("model_error_pct = 5.382\n", ""))
    with pytest.raises(DatasheetError, match="lane run at ss_hot prints no model_error_pct"):
        datasheet.readme_section([case_run(tmp_path)], "0000000")


def test_digital_pins():
    top, pins = datasheet.digital_pins(ROOT / "flow" / "lane_digital.sv", ROOT / "doc" / "logic.md")
    pins = {pin.name: pin for pin in pins}
    assert top == "lane_digital"
    assert (pins["paddr"].direction, pins["paddr"].width, pins["paddr"].function) == ("input", 8, "APB")
    assert (pins["amp"].direction, pins["amp"].width, pins["amp"].function) == ("output", 3, "driver amplitude")
    assert pins["swap"].function == "zcal SWAP" and pins["chop"].function == "duty_det CHOP"
    assert pins["data"].width == 16 and pins["data"].function == "ser32to16 data"
    assert pins["clk250"].function == "ser32to16 clk250"
    assert "word" not in pins


def test_digital_pin_of_another_width_fails(tmp_path):
    source = (ROOT / "flow" / "lane_digital.sv").read_text()
    garbled = source.replace("output logic [2:0]  amp,", "output logic [3:0]  amp,")
    assert garbled != source
    (tmp_path / "lane_digital.sv").write_text(garbled)
    with pytest.raises(DatasheetError, match="port amp is output of 4 bits"):
        datasheet.digital_pins(tmp_path / "lane_digital.sv", ROOT / "doc" / "logic.md")
