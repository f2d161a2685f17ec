import json
import os
import sys

sys.path.insert(0, os.path.abspath(root))  # noqa: F821, set by -rd

import klayout.db as db

from pegref.cells import make

request = json.loads(spec)  # noqa: F821
primitive = make(request["primitive"], request["name"], request["parameters"])
layout = db.Layout()
layout.technology_name = "sg13g2"
primitive.draw(layout)
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)  # noqa: F821
layout.write(out)  # noqa: F821
print(f"wrote {out}")  # noqa: F821
