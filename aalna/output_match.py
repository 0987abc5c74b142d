import math
from pathlib import Path

import numpy as np

from aalna import AalnaError
from aalna import decks
from aalna import hbt
from aalna import interstage
from aalna import kit
from aalna import post
from aalna import rf
from aalna import spice
from aalna import stage1
from aalna import views

# the one-section match: a coil from the supply to the stage-2 collector, a series cap_cmim to the output port, and an
# rppd from the port to ground so that |S22| stays below 1 at low frequency (design review W1)
CORNERS = ("tt", "fast_hot", "slow_hot")
D_UM = (120.0, 160.0, 200.0, 240.0, 280.0, 320.0, 360.0, 400.0)
W_UM = (4.0, 6.0, 8.0)
C_UM = (4.0, 5.0, 6.0, 7.0, 8.0)
# the input's DC block, 1.84 pF, is 4.3 ohm at 20 GHz
CIN_UM = 35.0
PAD_RPPD = {"w_um": 0.5, "l_um": 11.0}
CHOKE = "lchoke vdd out2 10n"
BLOCK = "cblock2 p2 out2 10p"


def network_lines(point):
    return [f"xlout vdd out2 0 inductor w={point['w_um']}e-6 s=2.1e-6 d={point['d_um']}e-6 nr_r=1",
            f"xcout out2 pad cap_cmim w={point['c_um']}e-6 l={point['c_um']}e-6",
            f"xrout pad 0 0 rppd w={PAD_RPPD['w_um']}e-6 l={PAD_RPPD['l_um']}e-6 b=0 m=1",
            "rport p2 pad 1m"]


def deck(context, point, corner, netlists):
    """The two-stage sp bench with its choke and DC block replaced by the output match."""
    text = interstage.render("twostage_sp.sp.j2", context)
    if CHOKE not in text or BLOCK not in text:
        raise AalnaError("templates/twostage_sp.sp.j2 no longer holds the choke and DC block that the match replaces")
    text = text.replace(CHOKE, "").replace(BLOCK, "\n".join(network_lines(point)))
    return decks.corner_deck(text, corner, netlists)


def corner_figures(context, point, corner, netlists, folder):
    spice.run_deck(deck(context, point, corner, netlists), folder, name="twostage_sp")
    # the grid ranks S21, rejection and S22 alone, and a point whose interstage leaves no dip above the band is
    # still a point of the grid
    figures = post.twostage_figures(Path(folder) / "twostage_sp.raw", context["spec"], with_notch=False)
    traces = rf.read_raw(Path(folder) / "twostage_sp.raw", ["s_2_2"])
    band = context["spec"]["band"]
    points = rf.band_points(traces["frequency"], band["low_ghz"], band["high_ghz"], str(folder))
    figures["s22_max_db"] = float(np.max(20 * np.log10(np.abs(traces["s_2_2"][points]))))
    return figures


def sweep(sizes, spec, netlists, out_dir, workers=1):
    """Every point of the grid at the three corners; returns one row for each point, worst corner first."""
    context = {**interstage.bench_context(sizes, spec), "itx_k_lines": views.itx_coupling_lines(sizes, "xitx")}
    grid = [{"d_um": d, "w_um": w, "c_um": c} for d in D_UM for w in W_UM for c in C_UM]
    jobs = [(corner_figures, (context, point, corner, netlists,
                              Path(out_dir) / f"d{point['d_um']:g}_w{point['w_um']:g}_c{point['c_um']:g}" / corner))
            for point in grid for corner in CORNERS]
    results = hbt.run_points(jobs, workers, "output-match")
    rows = []
    for index, point in enumerate(grid):
        figures = results[index * len(CORNERS):(index + 1) * len(CORNERS)]
        rows.append({**point, "s21_min_db": min(f["s21_min_db"] for f in figures),
                     "rejection_db": min(f["rejection_db"] for f in figures),
                     "s22_max_db": max(f["s22_max_db"] for f in figures)})
    return rows


NETLISTS = (*interstage.STAGE1_NETLISTS, "build/extracted/lna_itx.spice", "build/signoff/lna/netlists/lna_q2core.spice")
COLUMNS = ["d_um", "w_um", "c_um", "s21_min_db", "rejection_db", "s22_max_db"]
ITX_PORTS = ("out1", "vdd", "base2", "emit2", "gnd")


def check_inputs(spec, sizes, source="design/lna.sizes.toml", netlists=NETLISTS):
    """Refuse what would fail every point alike: the kit, the extracted stage 1, lna_itx and lna_q2core of
    NETLISTS, in that order, and the sizes that the bench reads."""
    *stage1_netlists, itx_netlist, core2_netlist = netlists
    interstage.check_inputs(spec, sizes, source, stage1_netlists, kit.ROOT / core2_netlist)
    itx_path = kit.ROOT / itx_netlist
    stage1.devices(stage1.subckt_lines(itx_path, "lna_itx", ITX_PORTS, "extracted lna_itx (make extract)"), itx_path)
    views.itx_coupling_lines(sizes, "xitx", source)


def run(sizes, spec, out_dir, workers=1, netlists=NETLISTS):
    check_inputs(spec, sizes, netlists=netlists)
    netlists = [kit.input_file(kit.ROOT / path, "extracted netlist (run make signoff first)") for path in netlists]
    rows = sweep(sizes, spec, netlists, Path(out_dir) / "runs" / "output_match", workers)
    pick = choice(rows)
    hbt.write_csv(rows, Path(out_dir) / "output_match.csv", "aalna sweep lna output-match", COLUMNS)
    return rows, pick, table(rows, pick, [Path(path).relative_to(kit.ROOT) for path in netlists])


def choice(rows):
    """Most margin of the gain and rejection rows; of equal margins, the smaller coil."""
    if not rows:
        raise AalnaError("the output-match sweep gave no point")
    return max(rows, key=lambda row: (round(min(row["s21_min_db"], row["rejection_db"]), 6), -row["d_um"],
                                      -row["w_um"], -row["c_um"]))


def table(rows, pick, netlists):
    return {
        "step": f"aalna sweep lna output-match: most margin of the two-stage S21 and rejection rows at "
                f"{', '.join(CORNERS)} with the match in place of the bench's choke and DC block, over "
                f"{len(rows)} points",
        "lout_d_um": pick["d_um"], "lout_w_um": pick["w_um"], "cout_um": pick["c_um"], "cin_um": CIN_UM,
        "pad_w_um": PAD_RPPD["w_um"], "pad_l_um": PAD_RPPD["l_um"],
        "s21_min_db": round(pick["s21_min_db"], 3), "rejection_db": round(pick["rejection_db"], 3),
        "s22_max_db": round(pick["s22_max_db"], 3), "netlists": ", ".join(str(path) for path in netlists),
    }


def pad_ohm():
    return views.rppd_ohm(PAD_RPPD["w_um"], PAD_RPPD["l_um"])


def reactance_ohm(c_um, frequency_hz=20e9):
    return 1 / (2 * math.pi * frequency_hz * interstage.cmim_f(c_um, c_um))
