import sys

from alstherm import progress


def test_progress_lines_are_echoed_once(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nprogress: cycle 24 of the conversion\nother\n")
    seen = {}
    assert progress.new_lines(str(tmp_path / "*.log"), seen) == ["progress: cycle 24 of the conversion"]
    assert progress.new_lines(str(tmp_path / "*.log"), seen) == []
    with open(log, "a") as stream:
        stream.write("progress: cycle 48 of the conversion\n")
    assert progress.new_lines(str(tmp_path / "*.log"), seen) == ["progress: cycle 48 of the conversion"]


def test_exit_code_of_the_command_is_kept(tmp_path):
    code = progress.main(["--watch", str(tmp_path / "*.log"), "--every", "0.01", "--", sys.executable, "-c",
                          "import sys; sys.exit(3)"])
    assert code == 3
