# generator of tests/cases/*_short.csv: the short form of each sizing sweep at fixed inputs
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from aalna import hbt  # noqa: E402
from aalna import kit  # noqa: E402
from aalna import lna  # noqa: E402

SHORT_IE_MA = 0.35
SHORT_Y21_EMITTERS = 14


def short_sweeps(out_dir, spec_path=kit.ROOT / "specs" / "lna.toml"):
    spec = kit.load_toml(spec_path)
    jc_rows, _ = lna.sweep_nfmin_jc(spec, out_dir, short=True)
    length_rows, _ = lna.sweep_zopt_length(spec, out_dir, SHORT_IE_MA, short=True)
    nk_row = lna.sweep_y21_nk(spec, out_dir, SHORT_Y21_EMITTERS, SHORT_IE_MA, short=True)
    return jc_rows, length_rows, nk_row


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else kit.ROOT / "build" / "cases"
    jc_rows, length_rows, nk_row = short_sweeps(out)
    cases = kit.ROOT / "tests" / "cases"
    generator = "tests/cases/sweep_cases.py"
    hbt.write_csv(jc_rows, cases / "nfmin_vs_jc_short.csv", generator, lna.JC_COLUMNS)
    hbt.write_csv(length_rows, cases / "zopt_vs_emitter_short.csv", generator, lna.LENGTH_COLUMNS)
    hbt.write_csv([nk_row], cases / "transformer_nk_short.csv", generator, lna.NK_COLUMNS)
