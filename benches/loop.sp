loop: loop gain T = v(fbo)/v(fbi) of the neuron's ring, cut at stage 1's gate (design review R2, R3, R4)
* neuron_open is the neuron with the net fb cut: FBO is stage 5's output,
* FBI stage 1's input.  LBIG closes the loop for DC only, so the chain sits at
* the closed ring's own operating point (every ring node at the trip voltage);
* no bias source is needed, and none could hold it (R3).  CBIG couples the AC
* source into FBI.  Theory: Oscillators and PLLs slides, "Ring oscillators";
* Lecture 27, "Negative feedback gain with triple pole".
*
* Sizes, with the numbers of the trial (schematic, tt_5v0_cold and
* ss_3v0_cold, I_in 0.5, 5 and 20 uA):
* - Sweep 1e-7 Hz to 10 GHz.  T's phase first leaves 180 deg by 1 deg at
*   5.3e-4 Hz (0.5 uA, ss_3v0_cold) or above; at 1e-7 Hz it is within
*   3e-4 deg of 180.
* - 40 points a decade: a crossing is bracketed within 6 % in frequency; up to
*   the crossing the phase moves at most 4.6 deg a point, except near a sharp
*   resonance of the open chain (20 uA, ss_3v0_cold: 88 to 104 deg a point,
*   which the post script refuses to unwrap).
* - LBIG = 1e22 H: 6.3e15 ohm at 1e-7 Hz, more above.  FBO's own impedance
*   (FBI held, AC current into FBO) is at most 1.1e10 ohm at DC and 3.0e10 ohm
*   at any frequency (75 Hz, where LBIG is 4.7e24 ohm), so LBIG loads FBO by
*   under 2e-6 of its own impedance.
* - CBIG = 1e6 F: 1.6e-3 ohm at 1e-7 Hz.  The current LBIG returns into FBI
*   moves v(fbi) by at most 6.3e-5 of the source, and T divides by v(fbi)
*   itself.  LBIG and CBIG resonate at 1.6e-15 Hz, below the sweep.
* The bias lines IIN and PBIAS feed every stage.  In the open chain the AC
* amplitude grows by the stage gain at each stage, so the late stages'
* coupling into the bias lines (through the starve devices' capacitance)
* would make a loop of its own, with right-half-plane poles, and the phase
* crossing would not judge the ring.  In the ring's own mode the five stages'
* contributions are spaced 144 deg and cancel to first order, so the bench
* holds both lines AC-quiet with CHN and CHP (1e6 F, as CBIG); their DC
* points stay those of the neuron, set by I_in.
xdut vdd 0 iin pbias fbi out fbo neuron_open
vdd vdd 0 {vdd}
* I_in from its own supply node, so i(vdd) stays the neuron's
vsup sup 0 {vdd}
iin sup iin dc 5u
cout out 0 50f
chn iin 0 1e6
chp pbias vdd 1e6
lbig fbo fbi 1e22
cbig inj fbi 1e6
vac inj 0 dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach ii 0.5 5 20
  let iamp = $ii * 1e-6
  alter iin dc = $&iamp
  ac dec 40 1e-7 1e10
  let t = v(fbo)/v(fbi)
  let mag = mag(t)
  let ph = 180/pi*ph(t)
  wrdata loop_{$ii}ua.txt mag ph
end
.endc
.end
