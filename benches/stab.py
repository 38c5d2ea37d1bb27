"""Post of the stab bench: least Rollett K over the sweep, from the Touchstone files."""
import os
import sys

import numpy
import skrf

folder = os.environ["SIGNOFF_DIR"]
for mode in ("high", "low"):
    network = skrf.Network(os.path.join(folder, f"stab_{mode}.s2p"))
    band = (network.f >= 0.1e9 * 0.999) & (network.f <= 20e9 * 1.001)
    if band.sum() < 80:
        sys.exit(f"stab_{mode}.s2p holds {band.sum()} points from 0.1 to 20 GHz")
    k = network.stability[band]
    if not numpy.all(numpy.isfinite(k)):
        sys.exit(f"Rollett K of stab_{mode}.s2p is not finite")
    where = numpy.argmin(k)
    print(f"k_{mode}_min = {k[where]:.4f}")
    print(f"k_{mode}_min_ghz = {network.f[where] / 1e9:.3f}")
