"""Tests of the delay-line figures in benches/delay_post.py."""

import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "delay_post.py"
spec = importlib.util.spec_from_file_location("delay_post", SCRIPT)
delay_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(delay_post)

D0 = 500.0
DELTA = 46.0


def ideal(coarse_units=16):
    return [D0 + (coarse_units * (code // 16) + code % 16) * DELTA for code in range(64)]


def write(folder, delays, wordline=None, header="code delay_ps wler_ps", skip=()):
    wordline = wordline or [900.0] * len(delays)
    lines = [header]
    for code, (delay, wler) in enumerate(zip(delays, wordline)):
        if code not in skip:
            lines.append(f"{code} {delay} {wler}")
    path = folder / "delays.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder):
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True,
                          text=True, cwd=ROOT)


# known answers

def test_ideal_line():
    result = delay_post.figures(ideal(), [900.0] * 64)
    assert result["min_step_ps"] == pytest.approx(DELTA)
    assert result["lsb_ps"] == pytest.approx(DELTA)
    assert result["boundary_min_lsb"] == pytest.approx(1.0)
    assert result["boundary_max_lsb"] == pytest.approx(1.0)
    assert result["range_ratio"] == pytest.approx((D0 + 63 * DELTA) / D0)
    assert result["step_coarse0_ps"] == pytest.approx(DELTA)
    assert result["step_coarse1_ps"] == pytest.approx(DELTA)
    assert result["d0_ps"] == pytest.approx(D0)
    assert result["d63_ps"] == pytest.approx(D0 + 63 * DELTA)
    assert result["wler_ps"] == pytest.approx(900.0)


def test_coarse_step_twice_too_large():
    # 32 units a coarse step: each boundary is 32 - 15 = 17 fine steps
    result = delay_post.figures(ideal(coarse_units=32), [900.0] * 64)
    assert result["boundary_min_lsb"] == pytest.approx(17.0)
    assert result["step_coarse0_ps"] == pytest.approx(2 * DELTA)
    assert result["lsb_ps"] == pytest.approx(DELTA)


def test_coarse_msb_with_one_bank():
    # coarse bit 1 worth 16 units instead of 32: 31 to 32 steps back 15 units
    delays = [D0 + (16 * ((code >> 4) & 1) + 16 * ((code >> 5) & 1) + code % 16) * DELTA
              for code in range(64)]
    result = delay_post.figures(delays, [900.0] * 64)
    assert result["min_step_ps"] == pytest.approx(-15 * DELTA)
    assert result["boundary_31_32_lsb"] == pytest.approx(-15.0)
    assert result["boundary_15_16_lsb"] == pytest.approx(1.0)


def test_steps_are_later_minus_earlier():
    assert delay_post.steps([500.0, 546.0, 600.0]) == pytest.approx([46.0, 54.0])
    assert min(delay_post.steps(list(reversed(ideal())))) == pytest.approx(-DELTA)


def test_falling_line_has_no_lsb():
    with pytest.raises(delay_post.TableError):
        delay_post.figures(list(reversed(ideal())), [900.0] * 64)


# the worst is picked wherever it is

@pytest.mark.parametrize("small, other", [(5, 40), (40, 5)])
def test_smallest_step_found(small, other):
    delays = ideal()
    for code in range(small + 1, 64):
        delays[code] -= 30.0
    for code in range(other + 1, 64):
        delays[code] -= 10.0
    result = delay_post.figures(delays, [900.0] * 64)
    assert result["min_step_ps"] == pytest.approx(DELTA - 30.0)


@pytest.mark.parametrize("low, high", [(15, 47), (47, 15)])
def test_worst_boundaries_found(low, high):
    delays = ideal()
    for code in range(low + 1, 64):
        delays[code] -= 0.5 * DELTA
    for code in range(high + 1, 64):
        delays[code] += 0.5 * DELTA
    result = delay_post.figures(delays, [900.0] * 64)
    assert result["boundary_min_lsb"] == pytest.approx(0.5)
    assert result["boundary_max_lsb"] == pytest.approx(1.5)
    assert result[f"boundary_{low}_{low + 1}_lsb"] == pytest.approx(0.5)
    assert result[f"boundary_{high}_{high + 1}_lsb"] == pytest.approx(1.5)
    assert result["boundary_31_32_lsb"] == pytest.approx(1.0)


# the script end to end

def test_script_prints_figures(tmp_path):
    write(tmp_path, ideal())
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["min_step_ps"]) == pytest.approx(DELTA)
    assert float(printed["boundary_max_lsb"]) == pytest.approx(1.0)


def test_missing_file_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_code_fails(tmp_path):
    write(tmp_path, ideal(), skip=(33,))
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_failed_measure_fails(tmp_path):
    path = write(tmp_path, ideal())
    lines = path.read_text().splitlines()
    lines[21] = "20 failed failed"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(delay_post.TableError, match="20"):
        delay_post.read_table(path)
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("text", [
    "code delay_ps wler_ps\n0 abc 900\n",
    "code delay_ps wler_ps\n0 nan 900\n",
    "code delay_ps wler_ps\n0 -1 900\n",
    "code delay_ps\n0 500\n",
    "",
])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "delays.txt").write_text(text)
    with pytest.raises(delay_post.TableError):
        delay_post.read_table(tmp_path / "delays.txt")
    assert run(tmp_path).returncode != 0


def test_duplicate_code_fails(tmp_path):
    path = write(tmp_path, ideal())
    path.write_text(path.read_text() + f"5 {ideal()[5]} 900\n")
    with pytest.raises(delay_post.TableError):
        delay_post.read_table(path)


def test_wordline_late_at_low_codes(tmp_path):
    wordline = ["-"] * 5 + [900.0] * 59
    write(tmp_path, ideal(), wordline)
    delays, read_wordline = delay_post.read_table(tmp_path / "delays.txt")
    result = delay_post.figures(delays, read_wordline)
    assert result["wler_first_code"] == 5
    assert result["wler_ps"] == pytest.approx(900.0)


@pytest.mark.parametrize("gone", [(63,), (20,), (0, 1, 40)])
def test_wordline_gap_or_missing_at_top_fails(tmp_path, gone):
    wordline = ["-" if code in gone else 900.0 for code in range(64)]
    write(tmp_path, ideal(), wordline)
    with pytest.raises(delay_post.TableError):
        delay_post.figures(*delay_post.read_table(tmp_path / "delays.txt"))
    assert run(tmp_path).returncode != 0


def test_no_run_folder_fails():
    done = subprocess.run([sys.executable, str(SCRIPT)], env={"PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert done.stdout == ""
