"""Behavioural PLL that closes the controller's loops in the logic bench"""


def parameters():
    """Plant parameters at typical: reference, oscillator, pump and filter"""
    return {
        "ref_hz": 250e6,
        "gain_per_v": 4.0,
        "icp_unit_a": 7.5e-6,
        "r_ohm": 1.0e3,
        "c1_f": 140e-12,
        "c2_f": 0.2e-12,
        "cs_f": 5.4e-12,
        "vmid_v": 0.35,
        "band_centre_hz": [2.6e9, 2.95e9, 3.3e9, 3.65e9, 4.0e9, 4.4e9, 4.85e9, 5.3e9],
    }
