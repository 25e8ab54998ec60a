.. Written from the table of ``make mismatch SAMPLES=200`` (signoff sim, 200 fixed seeds at tt) on a fresh clone of commit 52591ac, schematic.

::

   mismatch tt mismatch: iq_error_deg=-1.7125..2.3768(sigma 0.665), locked=1, code=57..70(sigma 2.43), detune_lsb=-0.49136..0.49794(sigma 0.285), dac_step_major_max_mhz=2.8798..5.2964(sigma 0.468), dac_step_major_min_mhz=1.4735..4.0757(sigma 0.44)
   mismatch tt: iq_error_deg=0.49859, locked=1, code=64, detune_lsb=-0.083749, dac_step_major_max_mhz=4.0153, dac_step_major_min_mhz=3.1383
   row iq_error_mismatch, met on the schematic: 2.437002 deg (at least -4, at most 4) at tt, 3sigma of 200 samples; 2 values from -1.5505 to 2.437
   row iq_error_typ, met on the schematic: 0.498589 deg (at least -1.5, at most 1.5) at tt
   row dac_step_mismatch, met on the schematic: 5.482779 MHz (at most 6) at tt, 3sigma of 200 samples; 2 values from 2.6737 to 5.4828
   row dac_monotonic_mismatch, met on the schematic: 1.517485 MHz (at least 0) at tt, 3sigma of 200 samples; 2 values from 1.5175 to 4.1601
   Not a sign-off. Schematic of delay_cell, inj_pair, pulse_gen, bias, dac7 and 3 more; runs in build/signoff/qlo.sim.mismatch/spec
