# ----------------------------------------------------------------------------
# test_results.py  Results tables from a sign-off run
# ----------------------------------------------------------------------------

import pytest

from kisora import results


def write(folder, text):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(text)


def test_rows_are_read_by_corner(tmp_path):
    write(tmp_path, "row,where,value,unit,netlist\nrange_low,tt,3.5,GHz,schematic\nrange_low,fast,3.7,GHz,schematic\n")
    rows = results.read_rows(tmp_path)
    table = results.locked_table(rows, results.read_limits())
    line = next(line for line in table if line[0] == "range_low")
    assert line[2:] == ["3.5", "", "3.7"]


def test_worst_sample_follows_the_limit(tmp_path):
    write(tmp_path, "row,where,value,unit,netlist\nref_spur,tt sample 1,-70,dBc,schematic\n"
                    "ref_spur,tt sample 2,-60,dBc,schematic\nref_spur,tt sample 3,-65,dBc,schematic\n")
    table = results.locked_table(results.read_rows(tmp_path), results.read_limits())
    line = next(line for line in table if line[0] == "ref_spur")
    assert line[2].startswith("-60")


def test_missing_run_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_rows(tmp_path)


@pytest.mark.parametrize("text", ["name,corner\nrange_low,tt\n", "row,where,value\nrange_low,tt,fast\n"])
def test_garbled_values_fail(tmp_path, text):
    write(tmp_path, text)
    with pytest.raises(results.ResultsError):
        results.read_rows(tmp_path)


def test_every_locked_row_is_listed(tmp_path):
    write(tmp_path, "row,where,value,unit,netlist\nrange_low,tt,3.5,GHz,schematic\n")
    table = results.locked_table(results.read_rows(tmp_path), results.read_limits())
    names = [line[0] for line in table]
    assert "jitter_stretch (stretch)" in names
    assert "static_phase_error (stretch)" in names
    assert len(names) == (results.ROOT / "signoff" / "kisora.limits.toml").read_text().count("[[spec]]")
