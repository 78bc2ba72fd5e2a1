papwin bridge phase at 500 kHz for each trim code
* ==============================================================================
* bridge_phase.sp  --  bridge output phase and gain per trim code
* ==============================================================================
.include spice/bridge.sp

.param vdd=1.2 tchip=27 tbridge=27
.param bit0=0 bit1=0

* ------------------------------------------------------------------------------
* Drive, virtual grounds and trim
* ------------------------------------------------------------------------------
Vdrivep  drvp     0        dc 0.6  ac 1 0
Vdriven  drvn     0        dc 0.6  ac 1 180
Voutp    outp     0        0.25
Voutn    outn     0        0.25
Vtrim0   trim0    0        {bit0 * vdd}
Vtrim1   trim1    0        {bit1 * vdd}

xbridge  drvp     drvn     outp     outn     trim0    trim1    0        bridge

.save i(voutp) i(voutn)

.control
* differential current into the virtual grounds, in uA per volt on each side
foreach high 0 1
  foreach low 0 1
    destroy all
    alterparam bit1 = $high
    alterparam bit0 = $low
    reset
    ac lin 1 500k 500k

    let code = 2 * $high + $low
    let differential = i(voutp) - i(voutn)
    let common = i(voutp) + i(voutn)
    let phase = 180 / pi * cph(differential)
    let magnitude = 1e6 * mag(differential)
    let balance = mag(common) / mag(differential)

    * an antisymmetric current of plausible size, at the right frequency
    if abs(real(frequency) - 500k) < 1 & magnitude > 5 & magnitude < 30 & balance < 0.01
      echo "phase_code$&code = $&phase"
      if code = 1
        echo "mag_code1 = $&magnitude"
      end
    else
      echo "no figure for code $&code: bridge current not as expected"
    end
  end
end
.endc

.end
