* comparator decisions and delay

* ==============================================================================
* comparator.sp  --  comparator decisions and delay at 500 kHz
* ==============================================================================

.param vdd=1.2 tchip=27 tbridge=27
.include spice/comparator.sp

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
vsup   vdd_net 0     {vdd}
vgnd   vss     0     0
vclk   clk_src 0     pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0
+                        4u 0 4.001u {vdd} 5u {vdd} 5.001u 0
+                        6u 0 6.001u {vdd} 7u {vdd} 7.001u 0
+                        8u 0 8.001u {vdd} 9u {vdd} 9.001u 0
+                        10u 0 10.001u {vdd} 11u {vdd} 11.001u 0)
xb     clk     clk_src vdd_net vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* Evaluations start at 2, 4, 6, 8 and 10 us with -2, +2, -2, +0.5 and -0.5 mV.
* The first one sets the latch, so every later decision toggles q.
vsp    srcp    0     pwl(0 0.749 3.1u 0.749 3.101u 0.751 5.1u 0.751 5.101u 0.749
+                        7.1u 0.749 7.101u 0.75025 9.1u 0.75025 9.101u 0.74975)
vsn    srcn    0     pwl(0 0.751 3.1u 0.751 3.101u 0.749 5.1u 0.749 5.101u 0.751
+                        7.1u 0.751 7.101u 0.74975 9.1u 0.74975 9.101u 0.75025)
rsp    srcp    inp   50k                                $ gm-C output impedance
rsn    srcn    inn   50k
csp    inp     0     1p
csn    inn     0     1p

xcmp   inp     inn   clk   q     qb    vdd_net vss comparator
cq     q       0     10f                                $ logic input
cqb    qb      0     10f

.options method=gear reltol=1e-4

.control
save v(clk) v(q) v(qb) v(vdd_net)
tran 1n 12u
let half   = v(vdd_net)[0]/2
let qspan  = vecmax(v(q)) - vecmin(v(q))

* q after each evaluation and before the next one
if qspan lt half
  echo "q never toggled"
else
  compose expect values 0 1 0 1 0
  let nerr = 0
  let k    = 0
  while k lt 5
    let tend  = 2.9e-6 + 2e-6*k
    let thold = 3.9e-6 + 2e-6*k
    meas tran qend  find v(q)  at=$&tend  > /dev/null
    meas tran qhold find v(q)  at=$&thold > /dev/null
    meas tran qbend find v(qb) at=$&tend  > /dev/null
    if (qend gt half) ne expect[k]
      let nerr = nerr + 1
    end
    if (qhold gt half) ne expect[k]
      let nerr = nerr + 1
    end
    if (qbend gt half) eq expect[k]
      let nerr = nerr + 1
    end
    let k = k + 1
  end
  echo "errors = $&nerr"

* clock rise to the first of q and qb at vdd/2
  if nerr eq 0
    let worst = 0
    let nset  = 0
    let k     = 1
    while k lt 5
      let tstart = 1.9e-6 + 2e-6*k
      let krise  = k + 1
      let tclk = -1
      let tq   = -1
      let tqb  = -1
      meas tran tclk when v(clk)=$&half rise=$&krise          > /dev/null
      meas tran tq   when v(q)=$&half  cross=1 td=$&tstart    > /dev/null
      meas tran tqb  when v(qb)=$&half cross=1 td=$&tstart    > /dev/null
      if tclk gt 0
        if tq gt 0
          if tqb gt 0
            let tfirst = tq
            if tqb lt tq
              let tfirst = tqb
            end
            let dly = (tfirst - tclk)*1e9
            if dly gt worst
              let worst = dly
            end
            let nset = nset + 1
          end
        end
      end
      let k = k + 1
    end
    if nset eq 4
      echo "delay_ns = $&worst"
    end
  end
end
.endc

.end
