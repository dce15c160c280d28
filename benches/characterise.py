"""grelock characterisation across corners and references"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from model import params  # noqa: E402

CORNERS = ("typ", "slow", "slow_cold", "fast")
REFERENCES_MHZ = (300.0, 306.25, 312.5)


def reference_mhz(text):
    """One of the three references, given in MHz."""
    try:
        f = float(text)
    except ValueError:
        raise ValueError(f"{text!r} is not a reference in MHz")
    for r in REFERENCES_MHZ:
        if abs(f - r) < 1e-6:
            return r
    raise ValueError(f"{text} MHz is not one of the references 300, 306.25 and 312.5")


def is_hardest(corner, fref_mhz):
    """True where the CI run's benches already run this corner at this reference."""
    if corner not in params.FREF_HZ:
        raise ValueError(f"no corner {corner!r}")
    return abs(params.FREF_HZ[corner] / 1e6 - reference_mhz(fref_mhz)) < 1e-6


def main():
    stage = sys.argv[1] if len(sys.argv) > 1 else ""
    if stage == "hardest":
        sys.exit(0 if is_hardest(sys.argv[2], sys.argv[3]) else 1)
    sys.exit(f"characterise: unknown stage {stage!r}")


if __name__ == "__main__":
    main()
