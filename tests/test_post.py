from bench_runs import run_post


def test_an_unknown_bench_fails(tmp_path):
    done = run_post("stepp", tmp_path)
    assert done.returncode == 1
    assert "no bench 'stepp'" in done.stderr
    assert done.stdout == ""


def test_no_run_folder_fails():
    done = run_post("step", None, {"PATH": "/usr/bin:/bin"})
    assert done.returncode == 1
    assert "step: name the run folder or set SIGNOFF_DIR" in done.stderr
