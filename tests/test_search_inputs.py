import re
import tomllib

import pytest

from aalna import AalnaError
from aalna import input_match
from aalna import interstage
from aalna import kit
from aalna import lna_cells
from aalna import output_match
from aalna import spec as specification
from test_bad_inputs import CASES, MAKE_CLOSING, fill, prepare, run, written

with open(CASES / "search_inputs.toml", "rb") as handle:
    TABLE = tomllib.load(handle)
# make's own head on the line of an $(error) in the Makefile
MAKE_ERROR = re.compile(r"^Makefile:\d+: \*\*\* ")
EXIT = {"aalna": 1, "make": 2}
SIZES = kit.ROOT / "design" / "lna.sizes.toml"
SPEC = kit.ROOT / "specs" / "lna.toml"
CORE = kit.ROOT / "build" / "extracted" / "lna_q1core.spice"
CORE2 = kit.ROOT / "build" / "extracted" / "lna_q2core.spice"
STAGE1 = kit.ROOT / "build" / "extracted" / "lna_stage1.spice"
ITX = kit.ROOT / "build" / "extracted" / "lna_itx.spice"
BIAS = kit.ROOT / "build" / "extracted" / "lna_bias.spice"


def copy_netlist(folder, netlist):
    text = (kit.ROOT / netlist["from"]).read_text()
    if "head" in netlist:
        text = "".join(text.splitlines(keepends=True)[:netlist["head"]])
    if "sub" in netlist:
        text, count = re.subn(*netlist["sub"], text, count=netlist.get("count", 0))
        assert count, f"{netlist['from']} holds nothing that {netlist['sub'][0]!r} matches"
    (folder / netlist["to"]).write_text(text)


@pytest.mark.parametrize("case", TABLE["case"], ids=lambda case: case["name"])
def test_search_refuses_before_its_first_trial(tmp_path, monkeypatch, case):
    places = prepare(tmp_path, case)
    if "netlist" in case:
        copy_netlist(tmp_path, case["netlist"])
    for name in case.get("unset", []):
        monkeypatch.delenv(name, raising=False)
    before = written(tmp_path)

    result = run(case, places)

    assert result.returncode == EXIT[case["command"][0]], result.stderr
    lines = [MAKE_ERROR.sub("", line) for line in result.stderr.splitlines() if not MAKE_CLOSING.match(line)]
    assert len(lines) == 1 and lines[0].startswith(fill(case["says"], places)), result.stderr
    assert "Traceback" not in result.stdout + result.stderr
    assert "trial 1/" not in result.stderr
    # no study, table or plot written, and the sizes copy as it was
    assert written(tmp_path) == before


@pytest.fixture
def committed(monkeypatch):
    monkeypatch.setenv("PDK", kit.KIT)
    return specification.load(SPEC), kit.load_toml(SIZES)


def test_committed_inputs_pass_every_check(committed):
    spec, sizes = committed
    input_match.check_inputs(spec, sizes, str(SIZES))
    input_match.check_inputs(spec, sizes, str(SIZES), CORE)
    # the extractions that make extract gives, which make signoff copies into its netlists after the tests
    interstage.check_inputs(spec, sizes, str(SIZES), (STAGE1,))
    interstage.check_inputs(spec, sizes, str(SIZES), (STAGE1,), CORE2, refine=True)
    output_match.check_inputs(spec, sizes, str(SIZES), (STAGE1, ITX, CORE2))
    lna_cells.check_inputs((STAGE1, CORE2, BIAS))


def failing_runs(monkeypatch, module, kit_gone):
    """Every trial's benches fail; with kit_gone, PDK_ROOT loses the kit during the first of them."""
    def evaluate(*arguments, **keywords):
        if kit_gone:
            monkeypatch.setenv("PDK_ROOT", str(kit_gone))
        raise AalnaError("ngspice exited 1")
    monkeypatch.setattr(module, "evaluate", evaluate)


SEARCHES = {"input-match": (input_match, {}), "interstage": (interstage, {"stage1": (STAGE1,), "corners": ("tt",)})}


@pytest.mark.parametrize("kit_gone", [False, True])
@pytest.mark.parametrize("search", SEARCHES)
def test_trial_fails_on_its_own_or_stops_the_search(tmp_path, monkeypatch, capsys, committed, search, kit_gone):
    spec, sizes = committed
    module, keywords = SEARCHES[search]
    failing_runs(monkeypatch, module, kit_gone and tmp_path)
    expected = "not found under PDK_ROOT" if kit_gone else f"none of the 2 trials of the {search} search"
    with pytest.raises(AalnaError, match=expected):
        module.run_search(spec, sizes, tmp_path / "out", 2, short=True, **keywords)
    err = capsys.readouterr().err
    # a kit that went away fails every trial, so it is never a dropped trial
    assert ("dropped" in err) != kit_gone, err
