# klayout -zz -r layout/lna_q2core.py -rd sizes=design/lna.sizes.toml -rd gds=build/gds/lna_q2core.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cascode  # noqa: E402
import inputs  # noqa: E402

layout, _ = cascode.draw(inputs.read(sizes, "q2core"), "lna_q2core")  # noqa: F821
layout.write(gds)  # noqa: F821
