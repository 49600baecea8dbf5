* COLUMN WITH ITS LOOP OPEN AT THE OTA OUTPUT
* lemcds_column_open as two instances placed here, so that probes of the core's inner nets
* (xo_core.xota.n1) reach its extraction too. Its nodes carry the prefix o_, so that a deck can
* hold it beside a transient column.
Xo_side vdd vpix 0 o_vbp o_pd o_park o_rst o_sel o_col o_diode lemcds_pixel_side
Xo_core o_col o_x o_out o_ota vcm vref o_vbp o_pd o_park o_az_early o_az o_amp vdd 0 core

* LOADS
Xo_line o_col 0 column_line
Xo_next o_out 0 cap_cmim w=18.2u l=18.2u

* PHASE LEVELS
* Logic inputs are held at DC for the phase under test, autozero until the deck sets them.
Vo_pd o_pd 0 0
Vo_park o_park 0 0
Vo_rst o_rst 0 0
Vo_sel o_sel 0 {vdd}
Vo_az_early o_az_early 0 {vdd}
Vo_az o_az 0 {vdd}
Vo_amp o_amp 0 0

* PHOTODIODE
* Vo_diode sets the level of the phase under test. Go_diode joins it to the node as a 1 S
* conductance, which the noise deck lowers to 1 pS so that the node floats on its 10 fF in the band
* and the follower's gate follows its source. A controlled source is noiseless in .noise.
Vo_diode o_diode_level 0 {vpix - 1.0}
Go_diode o_diode_level o_diode o_diode_level o_diode 1
Co_diode o_diode 0 10f

* LOOP PROBE
* Tian's two injections at the OTA output: Vprobe in series, Iprobe into the load side.
Vprobe o_out o_ota dc 0 ac 0
Iprobe 0 o_out dc 0 ac 0

* DC SERVO ON THE SUMMING NODE
* In amplify x has no DC path. A 1 MH choke from out, through the source that sets out - x,
* holds x at DC and is open above a few hundred hertz. A resistor cannot serve here, because
* the input pair's gate leakage of about 30 pA would drop 30 mV across 1 TOhm.
Vservo o_out o_servo 0
Lservo o_servo o_x 1Meg

* DC PATH FOR THE HELD SINK GATE
* park is low here, so the sink's held gate would have no DC path and gmin would set the sink
* current. A 1 MH choke joins it to the diode at DC and is open above a few hundred hertz, so the
* reference's noise stays out of the band as it does in the readout.
Lhold xo_side.iref xo_side.xload.hold 1Meg
