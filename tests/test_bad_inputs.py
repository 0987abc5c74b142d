import hashlib
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from aalna import kit

CASES = kit.ROOT / "tests" / "cases"
with open(CASES / "bad_inputs.toml", "rb") as handle:
    TABLE = tomllib.load(handle)
PROGRAMS = {"aalna": [sys.executable, "-m", "aalna"], "extract": [sys.executable, "-m", "aalna.extract"],
            "stage1": [sys.executable, "-m", "aalna.stage1"], "lna_cells": [sys.executable, "-m", "aalna.lna_cells"],
            "guard_ring": [sys.executable, "-m", "aalna.checks.guard_ring"], "make": ["make", "-s"],
            "post": [sys.executable, "-m", "aalna.post"], "nf_hand": [sys.executable, "-m", "aalna.checks.nf_hand"],
            "study": [sys.executable]}
MAKE_CLOSING = re.compile(r"^make(\[\d+\])?: \*\*\* ")


def edit_line(text, table, key, line):
    """text with the line of key in [table] replaced by line, or deleted when line is empty."""
    lines = text.splitlines(keepends=True)
    start = lines.index(f"[{table}]\n")
    for index in range(start + 1, len(lines)):
        if lines[index].startswith("["):
            break
        if lines[index].split("=")[0].strip() == key:
            lines[index] = f"{line}\n" if line else ""
            return "".join(lines)
    raise AssertionError(f"no {key} in [{table}]")


def prepare(tmp_path, case):
    sizes_text = (kit.ROOT / "design" / "lna.sizes.toml").read_text()
    spec_text = (kit.ROOT / "specs" / "lna.toml").read_text()
    if "edit" in case:
        sizes_text = edit_line(sizes_text, **case["edit"])
    if "spec_edit" in case:
        spec_text = edit_line(spec_text, **case["spec_edit"])
    places = {"sizes": tmp_path / "lna.sizes.toml", "spec": tmp_path / "lna.toml", "out": tmp_path / "out",
              "tmp": tmp_path}
    places["sizes"].write_text(sizes_text)
    places["spec"].write_text(spec_text)
    seed(tmp_path, case)
    return places


def seed(tmp_path, case):
    """Copies of good build files in the case's folder, each newer than the inputs and than the copy before it, so
    that make takes them as built; a copy may have one text replaced."""
    newest = max(path.stat().st_mtime_ns for path in tmp_path.iterdir())
    for item in case.get("seed", []):
        source = kit.input_file(kit.ROOT / item["from"], "build file to seed a case with (make all builds it)")
        target = tmp_path / item["to"]
        target.parent.mkdir(parents=True, exist_ok=True)
        if "old" in item:
            text = source.read_text()
            assert item["old"] in text, f"no {item['old']} in {source}"
            target.write_text(text.replace(item["old"], item["new"]))
        else:
            shutil.copyfile(source, target)
        # two copies in one clock tick would look equally old to make
        if target.stat().st_mtime_ns <= newest:
            os.utime(target, ns=(newest + 1000, newest + 1000))
        newest = target.stat().st_mtime_ns


def fill(text, places):
    return text.format(**{name: str(path) for name, path in places.items()})


def run(case, places):
    program, *words = case["command"]
    # signoff extract rewrites the shared build/extracted/lna_q1core.spice, so a make case names its own core
    assert program != "make" or "extract" not in words or any(word.startswith("CORE_NETLIST=") for word in words)
    env = {**os.environ, "PDK": "ihp-sg13g2", **{name: fill(value, places) for name, value in case.get("env", {}).items()}}
    for name in case.get("unset", []):
        env.pop(name, None)
    return subprocess.run([*PROGRAMS[program], *(fill(word, places) for word in words)], cwd=kit.ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def written(tmp_path):
    return {path: path.read_bytes() for path in sorted(tmp_path.rglob("*")) if path.is_file()}


@pytest.mark.parametrize("case", TABLE["case"], ids=lambda case: case["name"])
def test_bad_input_stops_with_one_line(tmp_path, case):
    places = prepare(tmp_path, case)
    if case.get("stale_gds"):
        (tmp_path / "gds").mkdir()
        (tmp_path / "gds" / "lna_q1core.gds").write_text("stale")
    before = written(tmp_path)
    kept = {name: digest(tmp_path / name) for name in case.get("keeps", [])}

    # a refused build product is never taken as built, so a second run refuses again
    for _ in range(case.get("runs", 1)):
        result = run(case, places)

        assert result.returncode == case.get("exit", result.returncode or 1) and result.returncode != 0, result.stderr
        lines = [line for line in result.stderr.splitlines() if not MAKE_CLOSING.match(line)
                 and not re.match(r"^(nfmin-jc|zopt-length): \d+/\d+ points$", line)]
        assert len(lines) == 1 and lines[0].startswith(fill(case["says"], places)), result.stderr
        assert "Traceback" not in result.stdout + result.stderr
        assert {name: digest(tmp_path / name) for name in kept} == kept

    # nothing written beside the inputs, and no input changed, but for the prerequisites that make builds
    # from good inputs before it reaches the bad one (the core that lna_stage1 is drawn round)
    prerequisites = {tmp_path / name for name in case.get("prerequisites", [])}
    after = {path: data for path, data in written(tmp_path).items()
             if not (case.get("study") and places["out"] in path.parents) and path not in prerequisites}
    assert after == before


@pytest.mark.parametrize("case", TABLE["accepted"], ids=lambda case: case["name"])
def test_input_at_its_limit_is_taken(tmp_path, case):
    places = prepare(tmp_path, case)
    result = run(case, places)
    assert result.returncode == 0, result.stderr
