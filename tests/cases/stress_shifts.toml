# Shifts of the stress card worked out by hand

# The stress corner's netlist, the one that signoff simulates at tt_stress, is written from these numbers
# and never from the model, so a fault in the model moves the stress library and not this netlist.
#
# Stress card, reaction-diffusion, workload nbti_half (every PMOS at duty 0.5, every NMOS at duty 0),
# lifetime 1e8 s, tt (0.70 V, 25 C, so T = 298.15 K), equations 1 to 3 of "Comparative Analysis of RD
# and Atomistic Trap-Based BTI models on SRAM Sense Amplifier" (Section II.C).
#
#   oxide field   Eox = (0.70 - 0.27) V / 1e-7 cm = 4.3e6 V/cm = 4.3 MV/cm
#   forward rate  kf = 500 exp(4.3 / 2.0) = 500 x 8.58486 = 4292.43 s^-1
#   generation    (N0 kf / kr)^(2/3) = (5e12 x 4292.43 / 1e-9)^(2/3) = (2.14621e25)^(2/3) = 7.72293e16
#   conversion    (kH / kH2)^(1/3) = (1e-12 / 1)^(1/3) = 1e-4
#   diffusion     EA / kT = 0.58 / (8.617333e-5 x 298.15) = 22.5746, D0 = 1e-2 exp(-22.5746) = 1.57026e-12 cm^2/s
#   stress time   a t = 0.5 x 1e8 s = 5e7 s
#   spread        (6 D0 a t)^(1/6) = (6 x 1.57026e-12 x 5e7)^(1/6) = (4.71077e-4)^(1/6) = 0.278943
#   equation 1    N_IT = 7.72293e16 x 1e-4 x 0.278943 = 2.15426e12 cm^-2
#   oxide         Cox = 3.9 x 8.85419e-14 F/cm / 1e-7 cm = 3.45313e-6 F/cm^2
#   equation 3    (1 + 0.5) x 1.602177e-19 x 2.15426e12 / 3.45313e-6 x chi 1 = 0.149929 V
#   equation 2    a relaxation as long as the stress keeps 1 / (1 + sqrt(0.5 x 0.5)) = 1 / 1.5
#   S             0.149929 / 1.5 = 0.0999527 V
#
# Every NMOS has duty 0, so its stress time is 0 and its shift is 0 whatever chi is.

[shifts]
pmos = -0.0999527
nmos = 0.0

# Shifts that each planted fault gives, from the same arithmetic

# chi swapped: a PMOS takes chi 0.5, so -S / 2 = -0.0499763 V
[faults.chi_swapped]
pmos = -0.0499763
nmos = 0.0

# PMOS sign turned: +S
[faults.pmos_sign]
pmos = 0.0999527
nmos = 0.0

# relaxation dropped: equation 3 unrelaxed, -1.5 S = -0.149929 V
[faults.no_relaxation]
pmos = -0.149929
nmos = 0.0
