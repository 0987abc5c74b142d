from aalna import kit
from aalna.checks import guard_ring

GDS = kit.ROOT / "build" / "gds" / "lna_q1core.gds"


def test_built_core_has_guard_ring():
    # make test builds the layout first, so a ring dropped from layout/cascode.py fails here
    result = guard_ring.check(GDS, "lna_q1core", input_label="in", ground_label="gnd")
    assert result.passed, result.reason
