"""The main job's last lines (chopflow.times): each block's step table, then the named times."""
import json

import pytest

from chopflow import times


def _block(build, table):
    (build / "amp").mkdir(parents=True)
    (build / "amp" / "signoff.json").write_text(json.dumps({"block": "amp", "time_table": table}))


def test_the_last_lines_are_the_blocks_tables_then_the_named_times(tmp_path, capsys):
    _block(tmp_path, ["[amp] time per step", "  lvs  wall 0.1 s", "[amp] total: wall 9.0 s"])
    assert times.main(["--blocks", "amp", "--seconds", "faults=612", "total=2710", "--build", str(tmp_path)]) == 0
    out = capsys.readouterr().out.strip().splitlines()
    assert out[-4:] == ["  lvs  wall 0.1 s", "[amp] total: wall 9.0 s", "[main job] faults: wall 612 s",
                        "[main job] total: wall 2710 s"]
    assert out[0] == "MAIN JOB TIMES"


@pytest.mark.parametrize("content", [None, "{}", '{"time_table": []}', '{"time_table": "x"}', "not json"])
def test_a_block_without_a_readable_table_fails(tmp_path, content):
    if content is not None:
        (tmp_path / "amp").mkdir()
        (tmp_path / "amp" / "signoff.json").write_text(content)
    with pytest.raises(SystemExit, match="times: .*signoff.json"):
        times.main(["--blocks", "amp", "--build", str(tmp_path)])


@pytest.mark.parametrize("item", ["faults", "faults=", "=3", "faults=-1", "faults=x", "faults=nan"])
def test_a_garbled_time_is_refused(tmp_path, item):
    _block(tmp_path, ["[amp] total: wall 1 s"])
    with pytest.raises(SystemExit, match="want name=seconds"):
        times.main(["--blocks", "amp", "--seconds", item, "--build", str(tmp_path)])
