import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "studies" / "sizing" / "sizing.py"
spec = importlib.util.spec_from_file_location("sizing", SCRIPT)
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


def run_folder(tmp_path, values, rows=""):
    out = tmp_path / "offset"
    (out / "spec").mkdir(parents=True)
    (out / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + rows)
    for index, value in enumerate(values, start=1):
        folder = out / "spec" / "offset" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        text = "trial 15 input 0.001 decision 1\n"
        text += f"vos_mv = {value}\n" if value is not None else "the offset is not printed\n"
        (folder / "run.log").write_text(text)
    return out


def test_samples_that_printed_give_sigma_and_mean_with_a_note(tmp_path):
    # 1, 3 and 8 mV: mean 4, sigma sqrt((9 + 1 + 16) / 2) = 3.6056
    out = run_folder(tmp_path, [1.0, None, 3.0, 8.0])
    figures = sizing.offset(out, "row offset_sigma, not measured: 1 of 4 runs gave no value")
    assert figures["mean"] == pytest.approx(4.0)
    assert figures["sigma"] == pytest.approx(3.605551, rel=1e-6)
    assert figures["samples"] == "3"
    assert "1 of 4 printed no vos_mv" in figures["offset_note"]


def test_order_of_the_samples_does_not_matter(tmp_path):
    first = sizing.offset(run_folder(tmp_path / "a", [8.0, 3.0, None, 1.0]), "")
    second = sizing.offset(run_folder(tmp_path / "b", [1.0, None, 3.0, 8.0]), "")
    assert first["sigma"] == pytest.approx(second["sigma"]) and first["mean"] == pytest.approx(second["mean"])


def test_no_row_and_every_sample_printed_fails(tmp_path):
    # signoff gave no value for another reason, which the samples cannot mend
    out = run_folder(tmp_path, [1.0, 2.0, 3.0])
    with pytest.raises(sizing.Failed, match="the bench crashed"):
        sizing.offset(out, "row offset_sigma, not measured: the bench crashed")


def test_one_printed_sample_fails(tmp_path):
    out = run_folder(tmp_path, [1.0, None, None])
    with pytest.raises(sizing.Failed):
        sizing.offset(out, "row offset_sigma, not measured: 2 of 3 runs gave no value")


def test_no_sample_folders_fails(tmp_path):
    out = run_folder(tmp_path, [])
    with pytest.raises(sizing.Failed):
        sizing.offset(out, "signoff printed nothing")


def test_rows_of_signoff_are_taken_as_they_are(tmp_path):
    rows = ('offset_sigma,"tt, sigma of 40 samples",5.5,mV,schematic\n'
            'offset_3sigma,"tt, 3sigma of 40 samples",-16.0,mV,schematic\n'
            'offset_3sigma,"tt, 3sigma of 40 samples",17.0,mV,schematic\n')
    figures = sizing.offset(run_folder(tmp_path, [1.0, None], rows), "")
    assert figures == {"sigma": 5.5, "mean": 0.5, "samples": "40"}
