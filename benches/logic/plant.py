"""Behavioural PLL that closes the controller's loops in the logic bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from nowdroop.plant import typical_parameters  # noqa: E402


def parameters():
    """Plant parameters at typical, from the phase-domain model: reference, oscillator, pump and filter"""
    return typical_parameters()
