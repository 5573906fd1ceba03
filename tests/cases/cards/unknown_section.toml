# Card with an unknown section

[reaction_diffusion]
N0 = { value = 5e12, unit = "cm^-2", meaning = "initial density of Si-H bonds" }
kf0 = { value = 147.0, unit = "s^-1", meaning = "Si-H breaking rate at zero oxide field" }
E0 = { value = 2.0, unit = "MV/cm", meaning = "field scale of the breaking rate, kf = kf0 exp(Eox / E0)" }
kr = { value = 1e-9, unit = "cm^3 s^-1", meaning = "Si- recovery rate" }
kH = { value = 1e-12, unit = "cm^3 s^-1", meaning = "H to H2 conversion rate" }
kH2 = { value = 1.0, unit = "s^-1", meaning = "H2 to H conversion rate" }
DH2 = { value = 1e-2, unit = "cm^2 s^-1", meaning = "diffusion prefactor of H2" }
EA = { value = 0.58, unit = "eV", meaning = "activation energy of H2 diffusion" }
Tox = { value = 1.0, unit = "nm", meaning = "SiO2-equivalent oxide thickness" }
kappa = { value = 3.9, unit = "1", meaning = "relative permittivity of the equivalent oxide" }
m = { value = 0.5, unit = "1", meaning = "share of mobility degradation added to the shift" }
xi = { value = 0.5, unit = "1", meaning = "relaxation coefficient of equation 2" }
chi_nbti = { value = 1.0, unit = "1", meaning = "BTI coefficient of a PMOS (NBTI)" }
chi_pbti = { value = 0.5, unit = "1", meaning = "BTI coefficient of an NMOS (PBTI)" }
vth0_pmos = { value = 0.27, unit = "V", meaning = "fresh |Vth| of an RVT PMOS" }
vth0_nmos = { value = 0.29, unit = "V", meaning = "fresh |Vth| of an RVT NMOS" }

[traps]
traps_per_fin = { value = 10.0, unit = "1", meaning = "mean trap count of one fin" }
eta_pmos = { value = 8.7e-3, unit = "V", meaning = "mean shift of one trap in a one-fin PMOS" }
eta_nmos = { value = 4.35e-3, unit = "V", meaning = "mean shift of one trap in a one-fin NMOS" }
log10_tau_c_low = { value = -3.0, unit = "log10(s)", meaning = "lower bound of log10 of the capture time" }
log10_tau_c_high = { value = 9.0, unit = "log10(s)", meaning = "upper bound of log10 of the capture time" }
log10_tau_ratio_low = { value = 0.0, unit = "log10(1)", meaning = "lower bound of log10 of tau_e / tau_c" }
log10_tau_ratio_high = { value = 3.0, unit = "log10(1)", meaning = "upper bound of log10 of tau_e / tau_c" }
gamma = { value = 10.0, unit = "V^-1", meaning = "supply factor, tau_c = tau_c0 exp(-gamma (Vdd - Vnom))" }
vdd_nominal = { value = 0.70, unit = "V", meaning = "supply at which the time constants are stated" }
ea_capture = { value = 0.5, unit = "eV", meaning = "Arrhenius energy of the capture time" }
ea_emission = { value = 0.3, unit = "eV", meaning = "Arrhenius energy of the emission time" }
temperature_reference = { value = 25.0, unit = "degC", meaning = "temperature at which the time constants are stated" }
seed = { value = 7919, unit = "1", meaning = "seed of the Monte Carlo samples" }

[hot_carrier]
rate = { value = 1.0, unit = "s^-1", meaning = "degradation rate" }
