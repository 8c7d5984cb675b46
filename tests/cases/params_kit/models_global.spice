* A typed file in the form of the kit's global model parameters, for
* tests/test_params.py (value chosen for the test)
.param
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT
+ sw_mm_cmim = 4.000e-03 ;  MIM capacitor
+ sw_mm_cvpp = 9.000e-03 ;  Vertical Plate capacitors
