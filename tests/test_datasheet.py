import pytest

from mudtone_meas import MeasurementError
from mudtone_meas.datasheet import SAMPLES, Runs, corner_sidebands, main, sample_sidebands, yield_draws


def printed(folder, lines):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def whole_run(root):
    for corner, zero, one in (("tt", 58.7, 66.4), ("ss_cold", 59.5, 56.0), ("ff_hot", 56.3, 60.9)):
        printed(root / "spec/tx_wide" / corner,
                [f"sideband_dbc = {min(zero, one)}", f"sideband_dbc_0 = {zero}", f"sideband_dbc_1 = {one}"])
    for sample in range(1, SAMPLES + 1):
        printed(root / f"spec/tx_wide/tt_sample_{sample}", [f"sideband_dbc = {30 + sample}"])
    (root / "spec/model_yield/tt").mkdir(parents=True)
    (root / "spec/model_yield/tt/yield_draws.csv").write_text(
        "gain_error_pct,phase_error_deg,sideband_dbc\n1.5,-0.3,41.2\n-2.0,0.8,37.9\n")
    return root


def test_reads_both_symbols_of_each_corner(tmp_path):
    sidebands = corner_sidebands(Runs([whole_run(tmp_path)]), ["tt", "ss_cold", "ff_hot"])
    assert sidebands["tt"] == [58.7, 66.4]
    assert sidebands["ss_cold"] == [59.5, 56.0]


def test_reads_samples_in_order(tmp_path):
    assert sample_sidebands(Runs([whole_run(tmp_path)])) == [30 + sample for sample in range(1, SAMPLES + 1)]


def test_reads_model_draws(tmp_path):
    draws = yield_draws(Runs([whole_run(tmp_path)]))
    assert list(draws["sideband_dbc"]) == [41.2, 37.9]
    assert list(draws["gain_error_pct"]) == [1.5, -2.0]


def test_sim_folders_stand_together(tmp_path):
    printed(tmp_path / "a/spec/tx_wide/tt", ["sideband_dbc_0 = 50", "sideband_dbc_1 = 51"])
    printed(tmp_path / "b/spec/tx_wide/ss_cold", ["sideband_dbc_0 = 40", "sideband_dbc_1 = 41"])
    sidebands = corner_sidebands(Runs([tmp_path / "a", tmp_path / "b"]), ["tt", "ss_cold"])
    assert sidebands == {"tt": [50, 51], "ss_cold": [40, 41]}


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not a signoff run folder"):
        Runs([tmp_path / "absent"])
    assert main([str(tmp_path / "absent"), "--commit", "0000000", "--out", str(tmp_path / "png")]) == 1


def test_missing_corner_fails(tmp_path):
    printed(tmp_path / "spec/tx_wide/tt", ["sideband_dbc_0 = 50", "sideband_dbc_1 = 51"])
    with pytest.raises(MeasurementError, match="no tx_wide run at ff_hot"):
        corner_sidebands(Runs([tmp_path]), ["tt", "ff_hot"])


def test_corner_in_two_folders_fails(tmp_path):
    for name in ("a", "b"):
        printed(tmp_path / name / "spec/tx_wide/tt", ["sideband_dbc_0 = 50", "sideband_dbc_1 = 51"])
    with pytest.raises(MeasurementError, match="more than one"):
        corner_sidebands(Runs([tmp_path / "a", tmp_path / "b"]), ["tt"])


def test_missing_figure_fails(tmp_path):
    printed(tmp_path / "spec/tx_wide/tt", ["sideband_dbc = 50", "sideband_dbc_0 = 50"])
    with pytest.raises(MeasurementError, match="prints no sideband_dbc_1"):
        corner_sidebands(Runs([tmp_path]), ["tt"])


def test_garbled_figure_fails(tmp_path):
    printed(tmp_path / "spec/tx_wide/tt", ["sideband_dbc_0 = 5O.1", "sideband_dbc_1 = 51"])
    with pytest.raises(MeasurementError, match="not a number"):
        corner_sidebands(Runs([tmp_path]), ["tt"])


def test_run_without_post_log_fails(tmp_path):
    (tmp_path / "spec/tx_wide/tt").mkdir(parents=True)
    with pytest.raises(MeasurementError, match="no post.log"):
        corner_sidebands(Runs([tmp_path]), ["tt"])


def test_missing_sample_fails(tmp_path):
    root = whole_run(tmp_path)
    (root / f"spec/tx_wide/tt_sample_{SAMPLES}/post.log").unlink()
    (root / f"spec/tx_wide/tt_sample_{SAMPLES}").rmdir()
    with pytest.raises(MeasurementError, match=f"{SAMPLES - 1} tx_wide mismatch samples"):
        sample_sidebands(Runs([root]))


def test_missing_model_draws_fail(tmp_path):
    root = whole_run(tmp_path)
    (root / "spec/model_yield/tt/yield_draws.csv").unlink()
    with pytest.raises(MeasurementError, match="0 files of model draws"):
        yield_draws(Runs([root]))
    assert main([str(root), "--commit", "0000000", "--plots", "mismatch", "--out", str(tmp_path / "png")]) == 1
    assert not (tmp_path / "png/mismatch_draws.png").exists()


def test_model_draws_without_a_column_fail(tmp_path):
    root = whole_run(tmp_path)
    (root / "spec/model_yield/tt/yield_draws.csv").write_text("gain_error_pct,sideband_dbc\n1.5,41.2\n")
    with pytest.raises(MeasurementError, match="no column phase_error_deg"):
        yield_draws(Runs([root]))


def test_empty_model_draws_fail(tmp_path):
    root = whole_run(tmp_path)
    (root / "spec/model_yield/tt/yield_draws.csv").write_text("gain_error_pct,phase_error_deg,sideband_dbc\n")
    with pytest.raises(MeasurementError, match="holds no draws"):
        yield_draws(Runs([root]))


def test_short_model_row_fails(tmp_path):
    root = whole_run(tmp_path)
    (root / "spec/model_yield/tt/yield_draws.csv").write_text(
        "gain_error_pct,phase_error_deg,sideband_dbc\n1.5,-0.3,41.2\n-2.0,0.8\n")
    with pytest.raises(MeasurementError, match="not three numbers"):
        yield_draws(Runs([root]))


def test_bars_and_histogram_drawn_from_whole_run(tmp_path):
    root = whole_run(tmp_path)
    assert main([str(root), "--commit", "0000000", "--plots", "sideband", "mismatch", "--out", str(tmp_path / "png")]) == 0
    assert (tmp_path / "png/sideband_corners.png").stat().st_size > 0
    assert (tmp_path / "png/mismatch_draws.png").stat().st_size > 0


def test_missing_raw_file_fails(tmp_path):
    root = whole_run(tmp_path)
    with pytest.raises(MeasurementError, match="no raw file"):
        Runs([root]).raw("tx_wide", "tt")
    assert main([str(root), "--commit", "0000000", "--plots", "spectrum", "--out", str(tmp_path / "png")]) == 1
