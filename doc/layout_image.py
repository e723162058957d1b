# writes doc/img/core_layout.png from build/gds/sq_core.gds (make layout first)
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = lay.LayoutView()
view.load_layout(str(ROOT / "build" / "gds" / "sq_core.gds"), 0)
view.load_layer_props(str(LAYER_PROPERTIES))
view.max_hier()
view.zoom_fit()
view.save_image(str(ROOT / "doc" / "img" / "core_layout.png"), 640, 640)
