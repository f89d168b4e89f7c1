"""Logic bench of the channel controller on the RTL, on planted slips and on broken sources."""
import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def copy_tree(folder):
    """Copy the RTL and the logic benches into a scratch project root."""
    for part in ("rtl", "benches/logic"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


def apply(folder, patch):
    result = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def run_bench(folder, run_dir):
    print("logic bench in", folder)
    result = subprocess.run(["bash", "benches/logic/logic.sh"], cwd=folder, capture_output=True,
                            text=True, timeout=600, env={**os.environ, "SIGNOFF_DIR": str(run_dir)})
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
    print(figures)
    return result, figures


def test_clean_controller_passes(tmp_path):
    result, figures = run_bench(ROOT, tmp_path / "run")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures == {"failures": 0, "unknown_outputs": 0}
    assert "logic bench: 138 checks" in result.stdout


def test_planted_gray_decode_fault_fails(tmp_path):
    folder = copy_tree(tmp_path / "copy")
    apply(folder, ROOT / "tests" / "faults" / "gray_decode.patch")
    result, figures = run_bench(folder, tmp_path / "run")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] == 0


def test_register_without_reset_is_unknown(tmp_path):
    folder = copy_tree(tmp_path / "copy")
    apply(folder, CASES / "logic_no_threshold_reset.patch")
    result, figures = run_bench(folder, tmp_path / "run")
    assert figures["unknown_outputs"] > 0
    assert figures["failures"] > 0


def test_rtl_that_does_not_compile_fails(tmp_path):
    folder = copy_tree(tmp_path / "copy")
    source = folder / "rtl" / "channel_ctrl.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    result, figures = run_bench(folder, tmp_path / "run")
    assert result.returncode != 0
    assert "failures" not in figures


def test_missing_model_fails(tmp_path):
    folder = copy_tree(tmp_path / "copy")
    (folder / "benches" / "logic" / "channel_model.sv").unlink()
    result, figures = run_bench(folder, tmp_path / "run")
    assert result.returncode != 0
    assert figures == {}
