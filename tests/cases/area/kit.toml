# Kit figures for tests/test_area.py, written for the tests with round numbers (not generated).

[run]
command = "written by hand for the tests"
commit = "none"

[pitch]
fin_pitch_nm = 27
gate_pitch_nm = 54
gate_width_nm = 20

[finger]
density_ff_per_um2 = 10.0

[sweep]
vgs_v = [-0.8, -0.6, -0.4, -0.2, 0.0, 0.2, 0.4, 0.6, 0.8]

# nmos: 0.02 off, 0.06 at 0.4 and 0.8 V, with a dip to 0.04 at 0.6 V
[[device]]
name = "nmos_lvt"
cap_ff_per_fin = [0.02, 0.02, 0.02, 0.02, 0.02, 0.03, 0.06, 0.04, 0.06]
leak_pa_per_fin = [0, 0, 0, 0, 0, 0.1, 0.2, 0.3, 0.4]

# pmos: 0.05 from -0.4 V down, 0.02 off
[[device]]
name = "pmos_lvt"
cap_ff_per_fin = [0.05, 0.05, 0.05, 0.03, 0.02, 0.02, 0.02, 0.02, 0.02]
leak_pa_per_fin = [0.5, 0.4, 0.3, 0.1, 0, 0, 0, 0, 0]
