# The real-number model (not built yet)

`model/adc_model.sv` will be the converter as real numbers around the same RTL
(rtl/selector.sv, rtl/adc_ctrl.sv), for long spectra that the transistor decks can't
reach; `model/decimate.py` will decimate by 10 and give SNDR and SFDR in the 30 kHz band.
Until they exist the rows model_sndr, model_agree and their stretch rows are pending
(signoff/pending). Rules that the model must keep, each from a case found in review:

- C1 = C(1 + alpha), C2 = C(1 - alpha); for `model`, alpha = max(0.1 %, |measured| +
  3 sigma), noise on; for `agree`, the measured signed alpha, noise off, the loop reset as
  in the transistor deck (Coe and Moon, "Mismatch-Shaping Successive-Approximation ADC",
  sections 2 and 3, for the technique).
- Auto-zero noise: the error frozen on the auxiliary pair's storage at the end of each
  sampling (its caps' kT/C over gm1/gm_aux and the OTA's own noise in the loop's
  bandwidth, from benches/ota_noise.sp at the corner) is drawn anew for every conversion
  and applied at every one of its 11 dumps (each dump leaves C times the summing-node
  offset on the dumped cap), so its weight in the code is about 5.5 times the offset.
- Mismatch of C1 and C2: the models that signoff simulates draw MIM mismatch at
  0.47 %/sqrt(um2) a unit, where the plan assumed 2.8 %; alpha's sigma comes from the
  formula of the models in use, on the units of the extracted core, and the figure used
  is stated beside the result.
- Droop: a held plate loses charge at the leakage that benches/switches.sp measures at the
  corner (leak_plate_na), with its fixed sign, at every step that holds a plate; it is a
  line of the in-band noise budget beside the DAC's kT/C, the comparator and the OTA.
- At each DUMP the dumped cap keeps C times the end-of-DUMP summing-node difference
  (convert prints its largest value, dump_dx_uv).
