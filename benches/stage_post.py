"""Crossing of H^5 for the stage bench, from the H of one of five equal stages."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_post as lp  # noqa: E402

LoopError = lp.LoopError
STAGES = 5

# printed tag, I_in in uA, file from stage.sp
CURRENTS = (("0p5", 0.5, "stage_0.5ua.txt"),
            ("5", 5.0, "stage_5ua.txt"),
            ("20", 20.0, "stage_20ua.txt"))


def product(ph):
    """Phase of H^5 in degrees, unwrapped and starting near 180, from the stage's ph."""
    u = np.degrees(np.unwrap(np.radians(np.asarray(ph, dtype=float))))
    u = u + 360.0 * round((180.0 - u[0]) / 360.0)
    return STAGES * (u - 180.0) + 180.0


def crossing5(f, mag, ph):
    """(frequency, abs H^5) where the phase of H^5 first reaches 0 degrees."""
    f = np.asarray(f, dtype=float)
    phase5 = product(ph)

    # Judge the phase steps here, before loop_post sees them.  Its np.unwrap would fold
    # a product step over 180 degrees back into range and hide it.
    below = np.nonzero(phase5 <= 0.0)[0]
    end = int(below[0]) if below.size else len(phase5) - 1
    steps = np.abs(np.diff(phase5[:end + 1]))
    if steps.size and steps.max() > lp.MAX_STEP_DEG:
        j = int(np.argmax(steps))
        raise LoopError(f"phase step of H^5 {steps[j]:.1f} deg between {f[j]:.4g} "
                        f"and {f[j + 1]:.4g} Hz: too coarse to unwrap")

    return lp.crossing(f, np.asarray(mag, dtype=float) ** STAGES, phase5)


def figures(directory):
    """Every printed figure, from the files in directory, as a dict."""
    return lp.figures(directory, CURRENTS, crossing5, "gain5_180", "fosc5")


def main(argv=None):
    return lp.main(argv, "stage_post", CURRENTS, crossing5, "gain5_180", "fosc5", op=None)


if __name__ == "__main__":
    sys.exit(main())
