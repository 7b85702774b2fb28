# Hand-computed cases for axtrode/sizing/equations.py (worked on paper, values to 4 digits).
# Paper Table V: Cf = 100 fF, gain 1.257 -> Cp = 125.7 fF.
gain: {cp: 125.7e-15, cf: 100e-15, expect: 1.257}
# eq. 5: 10 uV at the gate, Cp = 300 fF, Cf = 100 fF -> 10 * 400/100 = 40 uV
output_noise_from_amp: {vn_a: 10e-6, cp: 300e-15, cf: 100e-15, expect: 40e-6}
# eq. 6: same -> 10 * 400/300 = 13.33 uV
input_noise_from_amp: {vn_a: 10e-6, cp: 300e-15, cf: 100e-15, expect: 13.333e-6}
# eq. 7: 1 fA for 10 s onto 400 fF -> 25 mV
gate_leak_step: {i_leak: 1e-15, dt: 10, c_tot: 400e-15, expect: 0.025}
# eq. 8: 21 aA into 100 fF -> 0.21 mV/s (the paper's measured drift, Section IV-D)
output_drift: {i_leak: 21e-18, cf: 100e-15, expect: 0.21e-3}
# eq. 9: Cp 125.7 fF, 21 aA, 42.1 mV/pH reaction at 0.1 pH/s -> 125.7e-15/21e-18*4.21e-3 = 25.20
sdr: {cp: 125.7e-15, i_leak: 21e-18, dvin_dt: 4.21e-3, expect: 25.20}
# eq. 10: A = 100 um2, P = 40 um, T = 1, d = 1, eps_r = 1:
#   eps0*1e-6*(115 + 1.4*40 + 4.12) = 8.8542e-18*175.12 = 1.5505e-15 F
passivation_cap: {area_um2: 100, perimeter_um: 40, t_um: 1, d_um: 1, eps_r: 1, expect: 1.5505e-15}
# eq. 1: alpha = 0.7 at 27 C -> 2.3*0.7*0.025865 = 41.64 mV/pH
nernst_slope: {temp_c: 27, alpha: 0.7, expect: 0.041643}
# eq. 4 with Cf = Cp (k = 2): gl1 1e-9, a2 100, cc 1e-12 -> p1 = -1e-9/(1e-10)*2 = -20 rad/s
#   p2 = -(1e-12*1e-6)/(1e-12*1e-13 + 1e-12*1e-12 + 1e-13*1e-12)/2 = -1e-18/(1.2e-24)/2 = -4.1667e5
sense_poles: {gl1: 1e-9, a2: 100, cc: 1e-12, cf: 1e-13, cp: 1e-13, gm2: 1e-6, cl1: 1e-13, cl2: 1e-12, rc: 0,
              expect: [-20.0, -4.1667e5, 5.0e5]}
