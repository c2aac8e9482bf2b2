import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "training_trace.py"
spec = importlib.util.spec_from_file_location("training_trace", SCRIPT)
trace = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trace)


def test_searches_keep_their_order_and_time(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text("cycle,step,code,bit\n216,cal_flip,0,1\n360,cal_swap0,144,0\n432,cal_swap0,80,1\n"
                    "1608,dcc_chop0,0,0\n")
    found = trace.searches(trace.read_trace(path))
    assert [code for _, code, _ in found["cal_swap0"]] == [144, 80]
    assert found["cal_swap0"][0][0] == pytest.approx(360 * 8e-3)
    assert "cal_flip" not in found
    assert [bit for _, _, bit in found["dcc_chop0"]] == [0]


@pytest.mark.parametrize("text", ["", "cycle,step,code,bit\n", "cycle,step,code\n1,cal_swap0,2\n",
                                  "cycle,step,code,bit\n1,cal_swap0,x,1\n", "cycle,step,code,bit\n1,cal_swap0,3,2\n"])
def test_a_missing_or_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "trace.csv"
    path.write_text(text)
    with pytest.raises(SystemExit):
        trace.read_trace(path)
