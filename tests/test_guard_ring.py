import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from aalna.checks.guard_ring import CONTACT_REACH_UM, GuardRingError, check

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import guard_ring_cases as cases  # noqa: E402


def run(tmp_path, name, **labels):
    return check(cases.write_case(tmp_path, name), cases.TOP, **labels)


def test_ring_around_input_passes(tmp_path):
    result = run(tmp_path, "good")
    assert result.passed, result.reason
    assert result.reason == "1 input device, ring (-2.04,-2.4;2.04,2.4) on 'gnd' with 44 contacts"


@pytest.mark.parametrize("cut_um", [0.001, 0.005])
def test_open_ring_fails(tmp_path, cut_um):
    path = cases.write_layout(tmp_path / "open.gds", cut_um=cut_um)
    result = check(path, cases.TOP)
    assert not result.passed
    assert "open" in result.reason


@pytest.mark.parametrize(
    "name, gap_um, passes",
    [("contact_gap_inside", 0.99, True), ("contact_gap_past", 1.01, False)],
)
def test_contact_reach_limit(tmp_path, name, gap_um, passes):
    assert cases.CASES[name]["contact_gap_um"] == gap_um
    assert abs(gap_um / 2 - CONTACT_REACH_UM) < 0.01
    result = run(tmp_path, name)
    assert result.passed is passes, result.reason
    if not passes:
        assert f"no Cont within {CONTACT_REACH_UM} um" in result.reason


def test_kit_device_ring_alone_fails(tmp_path):
    result = run(tmp_path, "no_ring")
    assert not result.passed
    assert "(-1.1,-1.6;1.1,1.6) is not fully covered by Metal1" in result.reason


def test_ring_around_other_device_fails(tmp_path):
    result = run(tmp_path, "ring_on_q2")
    assert not result.passed
    assert "input device (-0.5,-1;0.5,1)" in result.reason


@pytest.mark.parametrize("name", ["ring_on_vcc", "ring_floating"])
def test_ring_off_ground_fails(tmp_path, name):
    result = run(tmp_path, name)
    assert not result.passed
    assert "not on the ground net" in result.reason


def test_ring_without_metal_cover_fails(tmp_path):
    result = run(tmp_path, "bare_side")
    assert not result.passed
    assert "(-2.04,-2.4;2.04,2.4) is not fully covered by Metal1" in result.reason


def test_split_input_in_one_ring_passes(tmp_path):
    result = run(tmp_path, "split_in_one_ring")
    assert result.passed, result.reason
    assert result.reason.startswith("2 input devices, ring (-2.04,-2.4;4.56,2.4) on 'gnd' with ")


def test_input_devices_in_own_rings_pass(tmp_path):
    result = run(tmp_path, "ring_each")
    assert result.passed, result.reason
    assert "2 input devices, rings (-2.04,-2.4;2.04,2.4), (5.6,-2.04;10.4,2.04)" in result.reason


def drawn_x(path):
    layout = db.Layout()
    layout.read(str(path))
    return [inst.dcplx_trans.disp.x for inst in layout.cell(cases.TOP).each_inst()]


@pytest.mark.parametrize(
    "name, order", [("input_on_both", [0, 8]), ("input_on_both_q2_first", [8, 0])]
)
def test_input_device_outside_ring_fails(tmp_path, name, order):
    path = cases.write_case(tmp_path, name)
    assert drawn_x(path) == order
    result = check(path, cases.TOP)
    assert not result.passed
    assert result.reason.startswith("no good ring around the input device (7,-0.5;9,0.5): ")
    assert "(-0.5,-1;0.5,1)" not in result.reason


def test_every_failing_input_device_is_named(tmp_path):
    result = run(tmp_path, "split_on_vcc")
    assert not result.passed
    first, second = result.reason.split(" | ")
    assert first.startswith("no good ring around the input device (-0.5,-1;0.5,1): ")
    assert second.startswith("no good ring around the input device (2.02,-1;3.02,1): ")
    assert first.endswith("is not on the ground net")
    assert second.endswith("is not on the ground net")


def test_input_net_without_device_fails(tmp_path):
    result = run(tmp_path, "good", input_label="vcc")
    assert not result.passed
    assert "no device on the input net" in result.reason


def test_ground_through_via_stack_passes(tmp_path):
    result = run(tmp_path, "ground_on_metal3")
    assert result.passed, result.reason


@pytest.mark.parametrize("name", ["bad_ring_first", "bad_ring_last", "q2_drawn_first"])
def test_drawing_order_does_not_matter(tmp_path, name):
    result = run(tmp_path, name)
    assert result.passed, result.reason
    assert "ring (-2.04,-2.4;2.04,2.4)" in result.reason


def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    return path


@pytest.mark.parametrize(
    "make, cell, message",
    [
        (lambda tmp: tmp / "absent.gds", cases.TOP, "file not found"),
        (lambda tmp: tmp, cases.TOP, "is a folder, not a GDS file"),
        (garbled, cases.TOP, "cannot read layout"),
        (lambda tmp: cases.write_case(tmp, "good"), "lna_missing", "cell 'lna_missing' not found"),
        (lambda tmp: cases.write_case(tmp, "no_input_label"), cases.TOP, "label 'in' not found"),
        (lambda tmp: cases.write_case(tmp, "no_device"), cases.TOP, "no TRANS device found"),
    ],
    ids=["missing_file", "folder", "garbled", "missing_cell", "missing_label", "no_device"],
)
def test_bad_input_raises(tmp_path, make, cell, message):
    path = make(tmp_path)
    with pytest.raises(GuardRingError) as error:
        check(path, cell)
    assert str(path) in str(error.value)
    assert message in str(error.value)


@pytest.mark.parametrize(
    "name, code, verdict",
    [
        ("good", 0, "guard_ring: pass (1 input device, ring "),
        ("split_in_one_ring", 0, "guard_ring: pass (2 input devices, ring "),
        ("input_on_both", 1, "guard_ring: FAIL no good ring around the input device (7,"),
        ("no_ring", 1, "guard_ring: FAIL "),
        (None, 2, "guard_ring: ERROR "),
    ],
)
def test_cli_exit_codes(tmp_path, name, code, verdict):
    path = cases.write_case(tmp_path, name) if name else tmp_path / "absent.gds"
    command = [sys.executable, "-m", "aalna.checks.guard_ring", str(path), "--cell", cases.TOP]
    run_result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run_result.returncode == code
    # a verdict goes to stdout, a refusal to stderr alone
    lines = (run_result.stderr if code == 2 else run_result.stdout).splitlines()
    assert len(lines) == 1 and lines[0].startswith(verdict)
    assert (run_result.stdout if code == 2 else run_result.stderr) == ""
