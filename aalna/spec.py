from aalna import AalnaError
from aalna import kit
from aalna.sizes import number
from aalna.sizes import table

KEYS = {
    "band": ("low_ghz", "high_ghz"),
    "stop_band": ("low_ghz", "high_ghz"),
    "supply": ("vdd_v",),
    "budget": ("total_ma", "stage2_ma_max", "references_ma_max"),
    "sizing": ("frequency_ghz", "degeneration_ph", "source_ohm", "cascode_base_v", "emitter_area_um2",
               "emitter_length_um"),
}


def load(path):
    """The LNA specification with every key that the sizer uses checked."""
    source = str(path)
    raw = kit.load_toml(path)
    spec = {"source": source}
    for name, keys in KEYS.items():
        section = table(raw, name, source)
        spec[name] = {key: number(section, name, key, source) for key in keys}
    band, stop, sizing = spec["band"], spec["stop_band"], spec["sizing"]

    for name, edges in (("band", band), ("stop_band", stop)):
        if edges["low_ghz"] >= edges["high_ghz"]:
            raise AalnaError(f"{source}: [{name}] low_ghz = {edges['low_ghz']} must be below "
                             f"high_ghz = {edges['high_ghz']}")
    if stop["low_ghz"] <= band["high_ghz"]:
        raise AalnaError(f"{source}: [stop_band] low_ghz = {stop['low_ghz']} must lie above the band, whose "
                         f"high_ghz is {band['high_ghz']}")
    if not band["low_ghz"] <= sizing["frequency_ghz"] <= band["high_ghz"]:
        raise AalnaError(f"{source}: [sizing] frequency_ghz = {sizing['frequency_ghz']} must lie in the band, "
                         f"{band['low_ghz']} to {band['high_ghz']} GHz")
    if sizing["cascode_base_v"] >= spec["supply"]["vdd_v"]:
        raise AalnaError(f"{source}: [sizing] cascode_base_v = {sizing['cascode_base_v']} must be below "
                         f"[supply] vdd_v = {spec['supply']['vdd_v']}")
    if stage1_current_cap_ma(spec) <= CURRENT_TOLERANCE_MA:
        raise AalnaError(f"{source}: {budget_text(spec, 'nothing')}")
    return spec


# budgets are differences of decimal currents, so a cap is met within a femtoampere of rounding
CURRENT_TOLERANCE_MA = 1e-9


def budget_text(spec, left):
    budget = spec["budget"]
    return (f"[budget] total_ma = {budget['total_ma']:g} leaves {left} for stage 1 after stage2_ma_max = "
            f"{budget['stage2_ma_max']:g} and references_ma_max = {budget['references_ma_max']:g}")


def stage1_current_cap_ma(spec):
    budget = spec["budget"]
    return budget["total_ma"] - budget["stage2_ma_max"] - budget["references_ma_max"]
