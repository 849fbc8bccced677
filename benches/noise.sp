First integrator input-referred noise per sample, from .noise in each frozen clock phase

.include $ROOT/spice/integrator1.sp

* SUPPLY, REFERENCES AND BIAS
vsupply vdd 0 {vdd}
vrefp refp_source 0 1.15
vrefn refn_source 0 0.65
vvcm vcm_source 0 0.9
rrefp refp_source refp 50
rrefn refn_source refn 50
rvcm vcm_source vcm 50
ibias vdd ibias 20u
xbias ibias vbp vbpc vbn vbnc vcmi vdd 0 bias
bkelvin kelvin 0 v=temper + 273.15

* CLOCK AND RESET
* clk high freezes clockgen in phase 1, and the control script drops it for phase 2
vclk clk_source 0 {vdd}
rclk clk_source clk 50
xclock clk p1 p1d p2 p2d pc vdd 0 clockgen
vrst rst_source 0 0
rrst rst_source rst 50

* INPUT AND DAC CODE
vinp vinp_source 0 dc 0.9 ac 1
vinn vinn_source 0 0.9
rinp vinp_source vinp 100
rinn vinn_source vinn 100
vup up 0 0
vdn dn 0 0

* INTEGRATOR 1 AND THE DAC
* Integrator 2 and the adder are left out. They load x1 only while their own switches sample it
* in phase 1, and no charge on Cs1 or Cd1 depends on x1 then.
xint1 vinp vinn sum1p sum1n x1p x1n vcm vcmi vbp vbpc vbn vbnc p1 p1d p2 p2d rst vdd 0 integrator1
xdac up dn p1 p1d p2 p2d refp refn vcm vcmi sum1p sum1n vdd 0 dac

* HOLDS
* Capacitor-only nodes are held through 1 TOhm from a servo that reaches the hold through 1 kOhm
* into 1 F, so the servo acts in the operating point alone. The hold resistors are noiseless,
* because 1 TOhm into the 2 pF of Ci1 would add about 10 uV rms a side above 1 Hz.
rhold1 slow1 sum1p 1e12 noisy=0
cslow1 slow1 0 1
rslow1 servo1 slow1 1k noisy=0
eservo1 servo1 0 vcmi sum1p 1e5
rhold2 slow2 sum1n 1e12 noisy=0
cslow2 slow2 0 1
rslow2 servo2 slow2 1k noisy=0
eservo2 servo2 0 vcmi sum1n 1e5

* ctrl servo, output common mode to vcm
rhold3 slow3 xint1.xota.ctrl 1e12 noisy=0
cslow3 slow3 0 1
rslow3 servo3 slow3 1k noisy=0
eservo3 servo3 0 common vcm 1e5
ecommon common 0 vol='(v(x1p) + v(x1n))/2'

* bootstrapped gates of the input switches, floating in phase 1
* Each top is held one supply above its input. The charge shared with the switch gates keeps the
* real top lower, which changes the on-resistance but not the kT/C left on Cs1.
rhold4 slow4 xint1.xnetwork.xsample_p.top 1e12 noisy=0
cslow4 slow4 0 1
rslow4 servo4 slow4 1k noisy=0
eservo4 servo4 0 target4 xint1.xnetwork.xsample_p.top 1e5
etarget4 target4 0 vol='v(vinp) + v(vdd)'
rhold5 slow5 xint1.xnetwork.xsample_n.top 1e12 noisy=0
cslow5 slow5 0 1
rslow5 servo5 slow5 1k noisy=0
eservo5 servo5 0 target5 xint1.xnetwork.xsample_n.top 1e5
etarget5 target5 0 vol='v(vinn) + v(vdd)'

* NOISE OUTPUTS
* differential voltage across Cs1 and across Cd1, right plate minus left plate
ecs1p cs1_half 0 xint1.xnetwork.rightp xint1.xnetwork.leftp 1
ecs1 cs1 cs1_half xint1.xnetwork.rightn xint1.xnetwork.leftn -1
ecd1p cd1_half 0 xdac.rp xdac.lp 1
ecd1 cd1 cd1_half xdac.rn xdac.ln -1
* The charge that phase 2 moves into Ci1 is the charge that leaves Cs1 and Cd1, read in volts across Cs1.
* Cd1 equals Cs1 (both 22.2 um squares), so the two voltages add.
bcharge charge 0 v = v(cs1) + v(cd1)

.control
foreach phase 1 2
  if $phase = 1
    set runs = ( op cs1 cd1 )
  else
    set runs = ( op charge inband )
  end
  foreach run $runs
    * Each analysis starts from a freshly loaded circuit, so every operating point is found from
    * the same start and the one checked is the one that each noise run uses. reset drops the
    * alters and the optran setting, so both are given again. optran keeps a failed operating
    * point from falling back to a transient one.
    reset
    optran 0 1 1 0 10u 0
    * The tops are driven to vdd in phase 2, so their servos would fight the switch there.
    if $phase = 2
      alter vclk dc = 0
      alter eservo4 gain = 0
      alter eservo5 gain = 0
    end

    * Analyses start from the const plot, so a failed one leaves nothing to read and fails the
    * tests below rather than passing on an old plot.
    setplot const
    strcmp differs "$run" "op"
    if $differs = 0

      * OPERATING POINT
      op
      if length(v(vdd)) gt 0
        let half = v(vdd)/2
      else
        echo "noise: no operating point in phase $phase"
        quit 1
      end
      if $phase = 1
        let wrong = (v(p1) lt half) or (v(p2) gt half) or (v(rst) gt half)
      else
        let wrong = (v(p2) lt half) or (v(p1) gt half) or (v(rst) gt half)
      end
      if wrong
        echo "noise: the operating point of phase $phase is not in that phase"
        quit 1
      end
      let summing_mv = 1e3*(v(sum1p) + v(sum1n))/2
      let vcmi_mv = 1e3*v(vcmi)
      let common_mv = 1e3*(v(x1p) + v(x1n))/2
      let vcm_mv = 1e3*v(vcm)
      let output_mv = 1e3*(v(x1p) - v(x1n))
      echo "phase $phase: summing nodes at $&summing_mv mV against vcmi $&vcmi_mv mV, output common mode $&common_mv mV against vcm $&vcm_mv mV, differential output $&output_mv mV"
      if (abs(summing_mv - vcmi_mv) lt 20) and (abs(common_mv - vcm_mv) lt 20) and (abs(output_mv) lt 20)
        let kt_over_c_uv = 1e6*sqrt(1.380649e-23*v(kelvin)/1p)
        set kt_over_c = "$&kt_over_c_uv"
      else
        echo "noise: the operating point of phase $phase is more than 20 mV off"
        quit 1
      end
    else

      * NOISE
      * The wideband part of phase 2 is sampled and spreads over the Nyquist band. Its part inside the signal
      * band, where OTA1's flicker lies, is taken over the band alone and kept apart.
      if $phase = 1
        noise v($run) vinp dec 20 1 100g
      else
        strcmp inside "$run" "inband"
        if $inside = 0
          noise v(charge) vinp dec 20 100 250k
        else
          noise v(charge) vinp dec 20 250k 100g
        end
      end
      let total = onoise_total
      if (total gt 0) and (total lt 1)
        set total_$run = "$&total"
      else
        echo "noise: the integrated noise on $run is not a positive number below 1 V"
        quit 1
      end
    end
  end
end

* FIGURES
echo "integrated noise (differential): phase 1 across Cs1 $total_cs1 V and Cd1 $total_cd1 V, phase 2 charge in volts across Cs1 $total_charge V above 250 kHz and $total_inband V from 100 Hz to 250 kHz"
echo "kT/C of 1 pF: $kt_over_c uV a side"
let sampling_noise_uv = 1e6*sqrt($total_cs1^2 + $total_cd1^2)
let integrating_noise_uv = 1e6*$total_charge
let sample_noise_uv = sqrt(sampling_noise_uv^2 + integrating_noise_uv^2)
let ota_inband_noise_uv = 1e6*$total_inband
let inband_noise_uv = sqrt(sample_noise_uv^2/64 + ota_inband_noise_uv^2)
print sample_noise_uv sampling_noise_uv integrating_noise_uv ota_inband_noise_uv inband_noise_uv
.endc
.end
