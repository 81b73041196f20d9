"""Type out the leaf schematics and symbols from their device lists (make schematics)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cds  # noqa: E402
import cells  # noqa: E402
import cmfb  # noqa: E402
import sizes  # noqa: E402

outdir = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parents[2] / "xschem")
cells.write("hubcap_ota", cells.ota, sizes.OTA, outdir)
cells.write("hubcap_bias", cells.bias, sizes.BIAS, outdir)
cds.write(outdir)
cmfb.write(outdir)
