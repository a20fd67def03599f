one res_xhigh_po through the sign-off netlist's restored model, and the kit's own beside it
* The test fills in the kit folder, the res corner, the temperature and the restored subcircuit.
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {kit}/parameters_fet_tt.spice
.include {kit}/parameters_res_{res}.spice
.include {kit}/parameters_cap_nom.spice
.include {kit}/models_global.spice
.include {kit}/models_resistors.spice
.include {kit}/models_capacitors.spice
.temp {temp}

.subckt probe a b
{model}
xr a b 0 sky130_fd_pr__res_xhigh_po w=0.35 l=80
.ends

* 50 mV across each, so the voltage coefficient stays under 1e-5
vrestored a 0 0.05
xrestored a 0 probe
vkit k 0 0.05
xkit k 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=80

* an open copy for its noise voltage
iopen 0 n dc 0 ac 1
xopen n 0 probe

.control
op
let restored_ohm = -0.05 / i(vrestored)
let kit_ohm = -0.05 / i(vkit)
print restored_ohm kit_ohm
noise v(n) iopen lin 1 100k 100k
setplot noise1
let noise_v = onoise_spectrum
print noise_v
.endc
.end
