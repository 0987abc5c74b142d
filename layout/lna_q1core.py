# klayout -zz -r layout/lna_q1core.py -rd sizes=design/lna.sizes.toml -rd gds=build/gds/lna_q1core.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cascode  # noqa: E402
import inputs  # noqa: E402

layout, _ = cascode.draw(inputs.read(sizes, "core"), "lna_q1core")  # noqa: F821
layout.write(gds)  # noqa: F821
