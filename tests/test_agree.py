import math

import pytest

from farsen.analysis import agree
from farsen.analysis.agree import AgreeError
from farsen.analysis.figures import FigureError

DESIGN = [-1.0, 1.0, -2.0, 2.0]
FAULT = [99.0, 101.0, 98.0, 102.0]


def limits(tmp_path, samples=4):
    path = tmp_path / "limits.toml"
    path.write_text(f'[[spec]]\nname = "offset_sigma"\nsamples = {samples}\n')
    return path


def run_folder(tmp_path, design=DESIGN, fault=FAULT, estimate="sigma_est_mv = 1.8\nfault_est_mv = 110\n"):
    folder = tmp_path / "sky130"
    for place, values in ((folder, design), (folder / "faults" / "latch_w_half" / "run", fault)):
        for index, value in enumerate(values, 1):
            log = place / "spec" / "offset" / f"tt_sample_{index}" / "run.log"
            log.parent.mkdir(parents=True)
            log.write_text(f"trial 0 input 0.9 decision 1\nvos_mv = {value}\n")
    if estimate is not None:
        log = folder / "spec" / "offset_estimate" / "tt" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(estimate)
    return folder


def test_agreeing_run(tmp_path):
    results = agree.agree(run_folder(tmp_path), limits(tmp_path))
    (name, estimate, simulated, ratio), (fault_name, fault_estimate, shift, fault_ratio) = results
    sigma = math.sqrt(10 / 3)
    assert simulated == pytest.approx(sigma)
    assert ratio == pytest.approx(1.8 / sigma)
    assert shift == pytest.approx(100.0)
    assert fault_ratio == pytest.approx(1.1)
    assert agree.main([str(run_folder(tmp_path / "again")), "--limits", str(limits(tmp_path))]) == 0


def test_fault_that_moves_the_offset_the_other_way(tmp_path):
    folder = run_folder(tmp_path, fault=[-value for value in FAULT])
    (_, _, _, _), (_, _, shift, outcome) = agree.agree(folder, limits(tmp_path))
    assert shift == pytest.approx(-100.0)
    assert isinstance(outcome, FigureError)
    assert agree.main([str(folder), "--limits", str(limits(tmp_path))]) == 1


def test_estimate_too_large(tmp_path):
    folder = run_folder(tmp_path, estimate="sigma_est_mv = 3.0\nfault_est_mv = 110\n")
    (_, _, _, outcome), _ = agree.agree(folder, limits(tmp_path))
    assert isinstance(outcome, FigureError)


def test_missing_sample(tmp_path):
    with pytest.raises(AgreeError, match="3 offset samples at tt, not 4"):
        agree.agree(run_folder(tmp_path, design=DESIGN[:3]), limits(tmp_path))


def test_garbled_sample(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "offset" / "tt_sample_2" / "run.log").write_text("vos_mv = 1.0x\n")
    with pytest.raises(FigureError, match="not a number"):
        agree.agree(folder, limits(tmp_path))


def test_sample_without_a_figure(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "offset" / "tt_sample_2" / "run.log").write_text("the offset is not printed\n")
    with pytest.raises(FigureError, match="0 lines of vos_mv"):
        agree.agree(folder, limits(tmp_path))


def test_missing_fault_run(tmp_path):
    folder = run_folder(tmp_path, fault=[])
    with pytest.raises(AgreeError, match="0 offset samples"):
        agree.agree(folder, limits(tmp_path))


def test_missing_estimate(tmp_path):
    with pytest.raises(AgreeError, match="no log of the offset estimate"):
        agree.agree(run_folder(tmp_path, estimate=None), limits(tmp_path))


def test_estimate_printed_twice(tmp_path):
    folder = run_folder(tmp_path, estimate="sigma_est_mv = 1.8\nsigma_est_mv = 1.9\nfault_est_mv = 110\n")
    with pytest.raises(FigureError, match="2 lines of sigma_est_mv"):
        agree.agree(folder, limits(tmp_path))


def test_limits_without_samples(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "offset_sigma"\n')
    with pytest.raises(AgreeError, match="no samples"):
        agree.agree(run_folder(tmp_path), path)


def test_missing_run_folder(tmp_path):
    assert agree.main([str(tmp_path / "nothing"), "--limits", str(limits(tmp_path))]) == 1
