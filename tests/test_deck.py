import pytest

from mudtone_model import deck


def test_assemble_drops_netlist_cells_and_keeps_the_rest(tmp_path):
    (tmp_path / "leaf.spice").write_text(".subckt leaf a b\nr1 a b 1k\n.ends leaf\n")
    (tmp_path / "top.spice").write_text(".subckt top a\nxleaf a 0 leaf\n.model cosim d_cosim sim_args=[\"$ROOT/x.vvp\"]\n.ends top\n")
    (tmp_path / "bench.sp").write_text("title line\n.include leaf.spice\n.include top.spice\n.param vdd=1.8\nxtop n top\n.end\n")
    (tmp_path / "header.spice").write_text("* tt\n.option seed=3\n.param vdd=1.62\n")
    (tmp_path / "cells.spice").write_text(".subckt leaf a b\nr1 a b 2k\n.ends leaf\n")
    text = deck.assemble(tmp_path / "bench.sp", tmp_path / "header.spice", tmp_path / "cells.spice",
                         {"range": 1}, root=tmp_path)
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert "r1 a b 1k" not in text
    assert ".subckt top a" in lines
    assert f'sim_args=["{tmp_path}/x.vvp"]' in text
    assert lines.index(".param vdd=1.62") > lines.index(".param vdd=1.8")
    assert lines[-2:] == [".param range=1", ".end"]
    assert [line for line in lines if line.strip() == ".end"] == [".end"]


def test_nested_include_resolves_beside_its_file(tmp_path):
    (tmp_path / "benches" / "model").mkdir(parents=True)
    (tmp_path / "benches" / "supplies.spice").write_text("vdda vdda 0 1.8\n")
    (tmp_path / "benches" / "pins.spice").write_text(".include supplies.spice\nvddd vddd 0 1.8\n")
    (tmp_path / "benches" / "model" / "fit.sp").write_text("title\n.include ../pins.spice\n.end\n")
    lines = deck.assemble(tmp_path / "benches" / "model" / "fit.sp", root=tmp_path).splitlines()
    assert "vdda vdda 0 1.8" in lines
    assert not [line for line in lines if line.lower().startswith(".include")]


def test_missing_include_fails(tmp_path):
    (tmp_path / "bench.sp").write_text("title\n.include nothing.spice\n.end\n")
    with pytest.raises(deck.RunError):
        deck.assemble(tmp_path / "bench.sp")


def test_failed_simulation_raises(tmp_path):
    run = deck.start(tmp_path / "run", "broken deck\nr1 a 0 1k\nq1 a b c nomodel\n.tran 1n 10n\n.end\n")
    with pytest.raises(deck.RunError):
        run.wait()


def test_runs_reach_the_project_through_a_lowercase_link(tmp_path):
    (tmp_path / "bench.sp").write_text('title\n.model cosim d_cosim sim_args=["$ROOT/build/ctrl.vvp"]\n.end\n')
    text = deck.assemble(tmp_path / "bench.sp")
    assert 'sim_args=["project/build/ctrl.vvp"]' in text
    folder = tmp_path / "Run"
    deck.start(folder, "link test\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n").wait()
    assert (folder / "project").resolve() == deck.ROOT


def test_missing_cosimulation_file_fails(tmp_path):
    text = "missing file\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho /x/ctrl.vvp: Unable to open input file.\n.endc\n.end\n"
    with pytest.raises(deck.RunError, match="Unable to open"):
        deck.start(tmp_path / "run", text).wait()
