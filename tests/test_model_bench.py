from tellen import bench, model_bench


def test_run_folder_inside_the_project_is_relative():
    folder = bench.ROOT / "build" / "signoff" / "tellen" / "spec" / "model" / "tt"
    assert model_bench.run_folder(folder) == " in build/signoff/tellen/spec/model/tt"


def test_run_folder_outside_the_project_is_left_out(tmp_path):
    assert model_bench.run_folder(tmp_path) == ""
