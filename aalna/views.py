import math
import sys
from pathlib import Path

import jinja2

from aalna import AalnaError
from aalna import extract
from aalna import kit
from aalna import passives
from aalna import sizes as checked
from aalna import spec as specification

sys.path.insert(0, str(kit.ROOT / "layout"))
import coils  # noqa: E402
import lna_itx  # noqa: E402
from aalna import stage1  # noqa: E402

TEMPLATES = kit.ROOT / "templates"
# terminal nets of Lb and Le in lna_stage1, where Lb's input is rfin and Le lies under Lb
STAGE1_LEAD_NETS = (stage1.COILS["XLB"], stage1.COILS["XLE"])
# the coils of lna_itx and their terminal nets in the order of the schematic's pins
ITX_COILS = {"XL1": ("out1", "vdd"), "XL2": ("base2", "cold"), "XL3": ("n3", "gnd"), "XLT": ("emit2", "gnd")}

# rppd resistance of the kit symbol: head term plus 260 ohm per square of body
RPPD_HEAD_OHM_UM = 70.0
RPPD_SHEET_OHM = 260.0
RPPD_BIAS_UM = 0.006
BAND_STEP_GHZ = 0.1
# the kit's inductor symbol netlists no lead parameter, so each coil instance carries this format of its own
COIL_FORMAT = ('format="@spiceprefix@name @pinlist @device w=@w s=@s d=@d nr_r=@nr_r lead=@lead rlead=@rlead '
               'clead_p=@clead_p clead_m=@clead_m m=@m"')
# stage of each cascode core and the network that will match its input
CORE_STAGES = {"lna_q1core": (1, "the input transformer"), "lna_q2core": (2, "the interstage network")}

# a third entry names the core table that a core template is rendered for, lna_q1core when there is none
VIEWS = {
    "lna": [
        ("lna_q1core.sch.j2", "xschem/lna_q1core.sch"),
        ("lna_q1core_op.sp.j2", "benches/lna_q1core_op.sp"),
        ("lna_q1core_sp.sp.j2", "benches/lna_q1core_sp.sp"),
        ("lna_q1core_kick.sp.j2", "benches/lna_q1core_kick.sp"),
        ("lna_q1core.sch.j2", "xschem/lna_q2core.sch", "lna_q2core"),
        ("lna_q1core_op.sp.j2", "benches/lna_q2core_op.sp", "lna_q2core"),
        ("lna_q1core_sp.sp.j2", "benches/lna_q2core_sp.sp", "lna_q2core"),
        ("lna_q1core_kick.sp.j2", "benches/lna_q2core_kick.sp", "lna_q2core"),
        ("lna_stage1.sch.j2", "xschem/lna_stage1.sch"),
        ("lna_itx.sch.j2", "xschem/lna_itx.sch"),
        ("lna_bias.sch.j2", "xschem/lna_bias.sch"),
        ("lna_bias_op.sp.j2", "benches/lna_bias_op.sp"),
        ("twostage_sp.sp.j2", "benches/twostage_sp.sp"),
        ("twostage_kick.sp.j2", "benches/twostage_kick.sp"),
        ("lna.sch.j2", "xschem/lna.sch"),
        ("lna_sp.sp.j2", "benches/lna_sp.sp"),
        ("lna_noise.sp.j2", "benches/lna_noise.sp"),
        ("lna_kick.sp.j2", "benches/lna_kick.sp"),
        ("lna_op.sp.j2", "benches/lna_op.sp"),
        ("stage1_sp.sp.j2", "benches/stage1_sp.sp"),
        ("stage1_noise.sp.j2", "benches/stage1_noise.sp"),
    ],
}


def rppd_ohm(w_um, l_um):
    return RPPD_HEAD_OHM_UM / w_um + RPPD_SHEET_OHM * l_um / (w_um + RPPD_BIAS_UM)


def rppd_length_um(w_um, ohm):
    length = (ohm - RPPD_HEAD_OHM_UM / w_um) * (w_um + RPPD_BIAS_UM) / RPPD_SHEET_OHM
    if length < 0.5:
        raise AalnaError(f"rppd of {ohm:.0f} ohm at w={w_um} um is shorter than the kit minimum of 0.5 um")
    return length


def core_context(sizes, source="design/lna.sizes.toml", name="lna_q1core"):
    numbers = checked.core(sizes, source, name)
    q1_emitters = numbers["q1_nx"] * numbers["q1_instances"]
    rb_ohm = rppd_ohm(numbers["rb_w_um"], numbers["rb_l_um"])
    stage, matched_by = CORE_STAGES[name]
    return {
        "cell": name,
        "stage": stage,
        "matched_by": matched_by,
        "step": numbers["step"],
        "q1_nx": numbers["q1_nx"],
        "q1_instances": numbers["q1_instances"],
        "q2_nx": numbers["q2_nx"],
        "q2_instances": numbers["q2_instances"],
        "q1_emitters": q1_emitters,
        "rb_w": f"{numbers['rb_w_um']}e-6",
        "rb_l": f"{numbers['rb_l_um']}e-6",
        "rr_l": f"{rppd_length_um(numbers['rb_w_um'], rb_ohm * q1_emitters):.3f}e-6",
        "ccas_w": f"{numbers['ccas_w_um']}e-6",
        "ccas_l": f"{numbers['ccas_l_um']}e-6",
        "iref_a": f"{numbers['ic_ma'] / q1_emitters:.6g}m",
        "rcas_ohm": 470,
    }


def drawn_tin(sizes, source="design/lna.sizes.toml"):
    """The transformer as layout/lna_stage1.py draws it round the core's GDS, without the core; returns the
    layout, its cell, the nets of Lb and Le and what drew it."""
    layout, cell, _ = stage1.coils_only(sizes, source)
    return layout, cell, STAGE1_LEAD_NETS, "lna_stage1 as drawn by layout/lna_stage1.py"


def tin_context(sizes, source="design/lna.sizes.toml"):
    numbers = checked.tin(sizes, source)
    layout, cell, nets, drawn = drawn_tin(sizes, source)
    parasitics = extract.lead_parasitics(layout, cell, drawn)
    context = {"tin_step": numbers["step"], "lb_w": f"{numbers['lb_w_um']}e-6", "lb_s": f"{numbers['lb_s_um']}e-6",
               "lb_turns": numbers["lb_turns"], "le_w": f"{numbers['le_w_um']}e-6", "lb_d": f"{numbers['lb_d_um']}e-6",
               "le_d": f"{numbers['le_d_um']}e-6", "coil_format": COIL_FORMAT}
    context.update(lead_context(parasitics, dict(zip(("lb", "le"), nets)), drawn.split()[0]))
    return context


def lead_context(parasitics, coils_nets, cell):
    """lead, rlead, clead_p and clead_m of each coil of a drawn cell, keyed like lb_rlead; coils_nets maps a
    coil's short name to its (p, m) nets."""
    context = {}
    for name, (p, m) in coils_nets.items():
        try:
            figures = parasitics[frozenset((p, m))]
        except KeyError:
            raise AalnaError(f"{cell} as drawn has no coil on {p} and {m}") from None
        context.update({f"{name}_lead": f"{figures['lead']:.4g}", f"{name}_rlead": f"{figures['r']:.4g}",
                        f"{name}_clead_p": f"{figures['c'][p]:.4g}", f"{name}_clead_m": f"{figures['c'][m]:.4g}"})
    return context


def tin_filaments(sizes, source="design/lna.sizes.toml"):
    """Centre lines of Lb and Le of lna_stage1 as drawn, each run from pin p to pin m, and their mutual
    inductance."""
    tin = checked.tin(sizes, source)
    _, _, drawn = stage1.draw(sizes, source)
    return stage1.filaments(tin, drawn)


def tin_leads(sizes, source="design/lna.sizes.toml"):
    """Lead inductance of Lb and Le, extracted from the transformer drawn in memory by its layout script."""
    layout, cell, nets_of, drawn = drawn_tin(sizes, source)
    leads = extract.lead_inductances(layout, cell, drawn)
    try:
        return tuple(leads[frozenset(nets)] for nets in nets_of)
    except KeyError:
        raise AalnaError(f"{drawn} has coils on {sorted(sorted(nets) for nets in leads)}, not on "
                         f"{[sorted(nets) for nets in nets_of]}") from None


def tin_coupling(sizes, source="design/lna.sizes.toml"):
    """K of the line between Lb and Le of lna_tin, their Wheeler inductances, and the figures behind K.

    The model inductors hold L plus the leads, so K is the filament mutual over the square root of both
    totals, which makes the simulated mutual equal the filament mutual.
    """
    tin = checked.tin(sizes, source)
    lb_path, le_path, mutual = tin_filaments(sizes, source)
    lb = passives.wheeler_inductance_h(tin["lb_d_um"], tin["lb_w_um"], tin["lb_s_um"], tin["lb_turns"])
    le = passives.wheeler_inductance_h(tin["le_d_um"], tin["le_w_um"], coils.LEAD_GAP_UM, 1)
    lead_b, lead_e = tin_leads(sizes, source)
    thickness = kit.METALS["TopMetal2"]["t"]
    self_b = passives.greenhouse_inductance_h(lb_path, tin["lb_w_um"], thickness)
    self_e = passives.greenhouse_inductance_h(le_path, tin["le_w_um"], thickness)
    figures = {"mutual": mutual, "lead_b": lead_b, "lead_e": lead_e, "self_b": self_b, "self_e": self_e,
               "geometric": mutual / math.sqrt(self_b * self_e)}
    return passives.model_coupling(mutual, lb, lead_b, le, lead_e), lb, le, figures


def coupling_text(sizes):
    k, lb, le, figures = tin_coupling(sizes)
    ph = {name: value * 1e12 for name, value in figures.items() if name != "geometric"}
    return "\n".join([
        "* written by aalna views from design/lna.sizes.toml, the coil outlines of layout/coils.py and the",
        "* leads of lna_stage1 as layout/lna_stage1.py draws it",
        f"* M {ph['mutual']:.2f} pH is the filament mutual inductance of the drawn centre lines of Lb and Le,",
        "* each walked from pin p to pin m, so its sign follows the winding.",
        f"* geometric k {figures['geometric']:.4f} = M / sqrt(Lself_b Lself_e), with the Greenhouse self inductance",
        f"* of each centre line (Lb {ph['self_b']:.1f} pH, Le {ph['self_e']:.1f} pH)",
        f"* model K {k:.4f} = M / sqrt((Lb + lead_b)(Le + lead_e)), with Lb {lb * 1e12:.1f} pH and Le "
        f"{le * 1e12:.1f} pH by the",
        f"* modified Wheeler formula and lead_b {ph['lead_b']:.2f} pH and lead_e {ph['lead_e']:.2f} pH extracted "
        "from the unit as drawn",
        "* The schematic and the extracted netlist both carry the leads, so both simulate M.",
        "* The K lines of lna_itx follow the same rule from layout/lna_itx.py, one for every pair of its coils.",
        "* The cwind lines are the TopMetal2 capacitance between coils of the drawn cells, half at each pair of",
        "* facing ends, by the gap formula of aalna/extract.py. The cells' own extractions hold it too, so only",
        "* the schematic takes these lines (python -m aalna.lna_cells drops them for the cells view).",
        "* Only the whole-LNA testbenches use these lines, with the LNA as xdut.",
        *lna_k_lines(sizes),
        "",
    ])


def itx_context(sizes, source="design/lna.sizes.toml"):
    numbers = checked.itx(sizes, source)
    context = {"itx_step": numbers["step"], "l1_s": f"{numbers['l1_lead_gap_um']}e-6",
               "l2_turns": numbers["l2_turns"]}
    for name, key in (("l1_w", "l1_w_um"), ("l1_d", "l1_d_um"), ("l2_w", "l2_w_um"), ("l2_s", "l2_s_um"),
                      ("l2_d", "l2_d_um"), ("l3_w", "l3_w_um"), ("l3_d", "l3_d_um"), ("lt_w", "lt_w_um"),
                      ("lt_d", "lt_d_um"), ("c3_w", "c3_w_um"), ("c3_l", "c3_l_um"), ("cdec_w", "cdec_w_um"),
                      ("cdec_l", "cdec_l_um"), ("ct_w", "ct_w_um"), ("ct_l", "ct_l_um")):
        context[name] = f"{numbers[key]}e-6"
    layout, cell = lna_itx.draw(numbers)
    parasitics = extract.lead_parasitics(layout, cell, "lna_itx as drawn by layout/lna_itx.py")
    context.update(lead_context(parasitics, {name[1:].lower(): nets for name, nets in ITX_COILS.items()}, "lna_itx"))
    return context


# mirror outputs of lna_bias (instance, drain net, finger count) and its rppd chains (instance, first and last net,
# width, length and segment count)
BIAS_MIRRORS = (("MP0", "ref", "ref_fingers"), ("MP1", "vbias1", "bias1_fingers"),
                ("MP2", "vbias2", "bias2_fingers"), ("MP3", "vcas", "cas_fingers"))
BIAS_CHAINS = (("RREF", "ref", "gnd", "ref_w_um", "ref_l_um", "ref_segments"),
               ("RF1", "vbias1", "base1", "feed_w_um", "feed1_l_um", "feed1_segments"),
               ("RF2", "vbias2", "base2", "feed_w_um", "feed2_l_um", "feed2_segments"))


def micro(value_um):
    return f"{round(value_um, 4):g}e-6"


def bias_context(sizes, source="design/lna.sizes.toml"):
    numbers = checked.bias(sizes, source)
    mirrors = [(name, net, micro(numbers["finger_w_um"] * numbers[key]), numbers[key])
               for name, net, key in BIAS_MIRRORS]
    chains = []
    for name, first, last, width, length, count in BIAS_CHAINS:
        segments = numbers[count]
        nets = [first] + [f"{name.lower()}_{index}" for index in range(1, segments)] + [last]
        chains.append([(f"{name}{suffix(index, segments)}", nets[index], nets[index + 1], micro(numbers[width]),
                        micro(numbers[length])) for index in range(segments)])
    return {"bias_step": numbers["step"], "mirror_l": micro(numbers["mirror_l_um"]), "mirrors": mirrors,
            "chains": chains, "stack_nx": numbers["stack_nx"], "bias_cap_w": micro(numbers["cap_w_um"]),
            "bias_cap_l": micro(numbers["cap_l_um"])}


def itx_leads(sizes, source="design/lna.sizes.toml"):
    """Lead inductance of every coil of lna_itx, extracted from the cell drawn in memory by its layout script."""
    layout, cell = lna_itx.draw(checked.itx(sizes, source))
    leads = extract.lead_inductances(layout, cell, "lna_itx as drawn by layout/lna_itx.py")
    try:
        return {name: leads[frozenset(nets)] for name, nets in ITX_COILS.items()}
    except KeyError:
        raise AalnaError(f"lna_itx as drawn has coils on {sorted(sorted(nets) for nets in leads)}, not on "
                         f"{[sorted(nets) for nets in ITX_COILS.values()]}") from None


def itx_coupling(sizes, source="design/lna.sizes.toml"):
    """K of every pair of the four coils of lna_itx, and the figures behind them.

    As for lna_tin, K is the filament mutual of the drawn centre lines over the square root of both model
    inductances with their leads. Returns K and the figures, each keyed by a pair of instance names.
    """
    size = checked.itx(sizes, source)
    paths = lna_itx.centre_lines(size)
    shapes = {"XL1": (size["l1_d_um"], size["l1_w_um"], size["l1_lead_gap_um"], 1),
              "XL2": (size["l2_d_um"], size["l2_w_um"], size["l2_s_um"], size["l2_turns"]),
              "XL3": (size["l3_d_um"], size["l3_w_um"], coils.LEAD_GAP_UM, 1),
              "XLT": (size["lt_d_um"], size["lt_w_um"], coils.LEAD_GAP_UM, 1)}
    wheeler = {name: passives.wheeler_inductance_h(*shape) for name, shape in shapes.items()}
    leads = itx_leads(sizes, source)
    thickness = kit.METALS["TopMetal2"]["t"]
    own = {name: passives.greenhouse_inductance_h(paths[name], shapes[name][1], thickness) for name in shapes}
    k, mutual, geometric = {}, {}, {}
    names = list(ITX_COILS)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            pair = (first, second)
            mutual[pair] = passives.mutual_inductance_h(paths[first], paths[second])
            geometric[pair] = mutual[pair] / math.sqrt(own[first] * own[second])
            k[pair] = passives.model_coupling(mutual[pair], wheeler[first], leads[first], wheeler[second],
                                              leads[second])
    return k, {"mutual": mutual, "geometric": geometric, "wheeler": wheeler, "leads": leads, "self": own}


def itx_coupling_lines(sizes, prefix, source="design/lna.sizes.toml"):
    """K lines of lna_itx for an instance path such as xdut, one for every pair of its coils."""
    k, _ = itx_coupling(sizes, source)
    return [f"k_{first[1:].lower()}_{second[1:].lower()} l.{prefix}.{first.lower()}.l1 l.{prefix}.{second.lower()}.l1 "
            f"{value:.4f}" for (first, second), value in k.items()]


def read_coupling_text(text, source="coupling file"):
    """K lines as (name, inductor, inductor, k); ngspice takes a K line without a value as 0, so this fails."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "kK":
            continue
        try:
            if len(words) != 4:
                raise ValueError
            k = float(words[3])
        except ValueError:
            raise AalnaError(f"{source}: '{line}' is not a K line of two inductors and a number") from None
        if not abs(k) < 1:
            raise AalnaError(f"{source}: '{line}' holds a coupling of magnitude 1 or more")
        lines.append((words[0], words[1], words[2], k))
    if not lines:
        raise AalnaError(f"{source}: no K line")
    return lines


def read_coupling(path):
    return read_coupling_text(kit.input_file(path, "coupling file").read_text(), str(path))


def band_context(spec):
    band = spec["band"]
    # at most 0.1 GHz between points, both edges included
    points = math.ceil(round((band["high_ghz"] - band["low_ghz"]) / BAND_STEP_GHZ, 6)) + 1
    return {"band_low_hz": f"{band['low_ghz']:g}e9", "band_high_hz": f"{band['high_ghz']:g}e9",
            "band_points": points}


def suffix(index, count):
    return "" if count == 1 else f"_{index}"


def templates():
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True)
    environment.globals["suffix"] = suffix
    return environment


def bench_context(sizes, spec, source="design/lna.sizes.toml"):
    context = core_context(sizes, source)
    context.update(tin_context(sizes, source))
    context.update(band_context(spec))
    context["tin_k"] = f"{tin_coupling(sizes, source)[0]:.4f}"
    return context


TWOSTAGE_SWEEP_GHZ = (10.0, 40.0)
# mu' of the LNA has a dip below 1 GHz that is narrower than a band step, so the sweep takes a fixed number
# of points a decade up to the split and band steps above it
LNA_SWEEP_GHZ = (0.1, 1.0, 60.0)
LNA_POINTS_PER_DECADE = 50
# cells that the lna schematic places as blocks, with their pins in netlist order and the nets they take there
BLOCKS = [
    ("lna_stage1", "xstage1", ("in", "out1", "vcas", "vbias", "gnd"), ("in", "out1", "vcas", "vbias1", "gnd")),
    ("lna_q2core", "xcore2", ("in", "emit", "out", "vcas", "vbias", "gnd"),
     ("base2", "emit2", "out2", "vcas", "vbias2", "gnd")),
    ("lna_bias", "xbias", ("vdd", "gnd", "vbias1", "vbias2", "vcas"), ("vdd", "gnd", "vbias1", "vbias2", "vcas")),
]


def twostage_context(sizes, source="design/lna.sizes.toml"):
    """Bias of both cores and the sweep of the two-stage benches; the K lines come with the interstage."""
    second = core_context(sizes, source, "lna_q2core")
    low, high = TWOSTAGE_SWEEP_GHZ
    return {"iref2_a": second["iref_a"], "rb2_w": second["rb_w"], "rr2_l": second["rr_l"],
            "sweep_low_hz": f"{low:g}e9", "sweep_high_hz": f"{high:g}e9",
            "sweep_points": round((high - low) / BAND_STEP_GHZ) + 1}


# symbols that views writes: the blocks of the lna schematic and the core that lna_stage1 places
SYMBOLS = [(cell, pins) for cell, _, pins, _ in BLOCKS] + [("lna_q1core", ("in", "emit", "out", "vcas", "vbias", "gnd"))]
STAGE1_PREFIX = "xdut.xstage1"


def lna_k_lines(sizes, source="design/lna.sizes.toml"):
    """Every K line of the whole LNA, for its coils in lna_stage1 and placed flat in the lna schematic under
    xdut, and the capacitance between its coils."""
    return [f"klb_le l.{STAGE1_PREFIX}.xlb.l1 l.{STAGE1_PREFIX}.xle.l1 {tin_coupling(sizes, source)[0]:.4f}",
            *itx_coupling_lines(sizes, "xdut", source), *lna_winding_lines(sizes, source)]


# nets of the coil cells as the lna schematic names them, and the bench nodes of the lna's ports
TIN_TOP_NETS = {"in": "rfin"}
LNA_PORT_NODES = {"vdd": "vdd", "gnd": "0"}


def winding_lines(pairs, coils_by_nets, net_names, prefix="xdut", ports=LNA_PORT_NODES):
    """C lines of the capacitance between coils, half at each pair of facing ends, on nodes under prefix; ports
    maps the nets that are ports of the instance to the bench's nodes."""
    lines = []
    for (nets_a, nets_b), (value, ends) in sorted(pairs.items(), key=lambda item: (sorted(item[0][0]),
                                                                                     sorted(item[0][1]))):
        try:
            name_a, name_b = coils_by_nets[nets_a], coils_by_nets[nets_b]
        except KeyError:
            raise AalnaError(f"no coil of {sorted(coils_by_nets.values())} on the nets {sorted(nets_a)} and "
                             f"{sorted(nets_b)}") from None
        for end, (net_a, net_b) in enumerate(ends):
            nodes = []
            for net in (net_a, net_b):
                net = net_names.get(net, net)
                nodes.append(ports.get(net, f"{prefix}.{net}"))
            lines.append(f"cwind_{name_a[1:].lower()}_{name_b[1:].lower()}_{end} {nodes[0]} {nodes[1]} "
                         f"{value / 2:.4g}")
    return lines


def lna_winding_lines(sizes, source="design/lna.sizes.toml"):
    """Capacitance between the coils of lna_stage1 and of lna_itx, drawn in memory by their layout scripts, on the
    nets of the lna schematic; the nets of lna_stage1 lie under its instance."""
    tin_layout, tin_cell, nets_of, drawn = drawn_tin(sizes, source)
    itx_layout, itx_cell = lna_itx.draw(checked.itx(sizes, source))
    tin_coils = {frozenset(nets): name for name, nets in zip(("XLB", "XLE"), nets_of)}
    itx_coils = {frozenset(nets): name for name, nets in ITX_COILS.items()}
    return (winding_lines(extract.winding_capacitances(tin_layout, tin_cell, drawn), tin_coils, {},
                          STAGE1_PREFIX)
            + winding_lines(extract.winding_capacitances(itx_layout, itx_cell, "lna_itx as drawn"), itx_coils, {}))


def kick_context():
    """Nets of the lna schematic that its kick bench drives and watches: the stage-1 collector, every distinct
    cascode base, and the stage-2 collector."""
    nets = {name: dict(zip(pins, nodes)) for _, name, pins, nodes in BLOCKS}
    return {"kick_interstage": nets["xstage1"]["out1"], "kick_output": nets["xcore2"]["out"],
            "kick_cascode": sorted({nets["xstage1"]["vcas"], nets["xcore2"]["vcas"]})}


def lna_context(sizes, source="design/lna.sizes.toml"):
    numbers = checked.match(sizes, source)
    low, split, high = LNA_SWEEP_GHZ
    context = {"lna_k_lines": lna_k_lines(sizes, source), "lna_low_hz": f"{low:g}e9", "lna_split_hz": f"{split:g}e9",
               "lna_high_hz": f"{high:g}e9", "lna_split_ghz": f"{split:g}", "lna_step_ghz": f"{BAND_STEP_GHZ:g}",
               "lna_decade_points": LNA_POINTS_PER_DECADE, "lna_points": round((high - split) / BAND_STEP_GHZ) + 1,
               "blocks": [(cell, name, 400 * index, nets) for index, (cell, name, _, nets) in enumerate(BLOCKS)]}
    for name, key in (("cin_w", "cin_um"), ("pad_w", "pad_w_um"), ("pad_l", "pad_l_um"), ("lout_w", "lout_w_um"),
                      ("lout_d", "lout_d_um"), ("cout_w", "cout_um")):
        context[name] = f"{numbers[key]}e-6"
    # LOUT is not drawn yet, so it has no leads
    context.update({"lout_lead": "0", "lout_rlead": "0", "lout_clead_p": "0", "lout_clead_m": "0"})
    load = checked.output_load(sizes, source)
    context["load_w"], context["load_l"] = f"{load['w_um']}e-6", f"{load['l_um']}e-6"
    return context


def views_context(sizes, spec, source="design/lna.sizes.toml"):
    """Everything that the templates of the lna block take."""
    context = bench_context(sizes, spec, source)
    context.update(itx_context(sizes, source))
    context.update(bias_context(sizes, source))
    context.update(twostage_context(sizes, source))
    context["itx_k_lines"] = itx_coupling_lines(sizes, "xitx", source)
    context.update(lna_context(sizes, source))
    context.update(kick_context())
    return context


def write_views(block, sizes_path, out_dir, spec_path=kit.ROOT / "specs" / "lna.toml"):
    if block not in VIEWS:
        raise AalnaError(f"no views for block '{block}' (known: {', '.join(VIEWS)})")
    sizes = kit.load_toml(sizes_path)
    stage1.check_feeds(sizes, str(sizes_path))
    context = views_context(sizes, specification.load(spec_path), str(sizes_path))
    environment = templates()

    # every view is rendered before the first is written
    texts = {Path(out_dir) / "models" / "inductors.spice": passives.model_text(),
             Path(out_dir) / "models" / "lna_coupling.spice": coupling_text(sizes)}
    for cell, pins in SYMBOLS:
        texts[Path(out_dir) / "xschem" / f"{cell}.sym"] = environment.get_template("cell.sym.j2").render(pins=pins)
    for template, target, *core in VIEWS[block]:
        values = {**context, **core_context(sizes, str(sizes_path), *core)} if core else context
        texts[Path(out_dir) / target] = environment.get_template(template).render(**values)

    with kit.staged(*texts) as temporaries:
        for temporary, text in zip(temporaries, texts.values()):
            temporary.write_text(text)
    return list(texts)
