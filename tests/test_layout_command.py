# ----------------------------------------------------------------------
# test_layout_command.py  Command line of the layout generators
# ----------------------------------------------------------------------

import pytest

from abbmatch.layout import ep_periphery, search_bias, tcam_column, tcam_load, tcam_slice4


@pytest.mark.parametrize("module", [ep_periphery, search_bias, tcam_column, tcam_load, tcam_slice4])
def test_a_missing_sizes_record_fails(module, tmp_path, capsys):
    assert module.main(["--sizes", str(tmp_path / "absent.toml"), "--out", str(tmp_path)]) == 1
    assert "cannot be read" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.gds"))


def test_a_cell_the_generator_does_not_draw_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        ep_periphery.main(["--cell", "tcam_cell", "--out", str(tmp_path)])


def test_the_dummy_is_written_by_name(tmp_path, capsys):
    assert ep_periphery.main(["--cell", "ep_dummy", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "ep_dummy.gds").is_file()
    assert "wrote" in capsys.readouterr().out
