* liptrak tracking testbench
*======================================================================
* track.sp  whole regulator in transient, centre trim codes
*======================================================================

.include ip/liptrak.spice

.param tvin = 50u
.param theavy = 600u
.param tlight = 900u
.param tedge = 10u
.param tdrop = 100u
.param ilight = 0.1m
.param iheavy = 20m
.param tlevel = {theavy+tlight}

*----------------------------------------------------------------------
* supply ramp and reference staircase
*----------------------------------------------------------------------
Vin      VIN       0         pwl(0 0 {tvin} {vdd})
Vss      VSS       0         0
Vref     vref_src  0         pwl(0 0.4
+                                {tlevel}   0.4  {tlevel+tedge}   1.0
+                                {2*tlevel} 1.0  {2*tlevel+tedge} 1.6
+                                {3*tlevel} 1.6  {3*tlevel+tedge} {vdd-0.35})
Rref     vref_src  VREF      1k

*----------------------------------------------------------------------
* trim code 16 on both pairs
*----------------------------------------------------------------------
Rtn4     TRIMN4    VIN       1k
Rtn3     TRIMN3    0         1k
Rtn2     TRIMN2    0         1k
Rtn1     TRIMN1    0         1k
Rtn0     TRIMN0    0         1k
Rtp4     TRIMP4    VIN       1k
Rtp3     TRIMP3    0         1k
Rtp2     TRIMP2    0         1k
Rtp1     TRIMP1    0         1k
Rtp0     TRIMP0    0         1k

*----------------------------------------------------------------------
* regulator and output capacitor
*----------------------------------------------------------------------
Xdut VIN VSS VREF VOUT FB TRIMN4 TRIMN3 TRIMN2 TRIMN1 TRIMN0
+    TRIMP4 TRIMP3 TRIMP2 TRIMP1 TRIMP0 liptrak
Cout     VOUT      esr       1u
Resr     esr       0         20m
Vsense   VOUT      FB        0

*----------------------------------------------------------------------
* load, a kit MOS mirror with real compliance at VIN = 0
*----------------------------------------------------------------------
* Long devices keep the mirror within 4 % from 0.3 V to 3 V at both loads.
* The load falls over 100 us, so that the light-load loop, which settles
* slowest, starts its segment close to regulation.
Iref     0         mirror    pwl(0 {iheavy}
+                                {theavy}            {iheavy}
+                                {theavy+tdrop}      {ilight}
+                                {tlevel}            {ilight}
+                                {tlevel+tedge}      {iheavy}
+                                {tlevel+theavy}     {iheavy}
+                                {tlevel+theavy+tdrop} {ilight}
+                                {2*tlevel}          {ilight}
+                                {2*tlevel+tedge}    {iheavy}
+                                {2*tlevel+theavy}   {iheavy}
+                                {2*tlevel+theavy+tdrop} {ilight}
+                                {3*tlevel}          {ilight}
+                                {3*tlevel+tedge}    {iheavy}
+                                {3*tlevel+theavy}   {iheavy}
+                                {3*tlevel+theavy+tdrop} {ilight})
Xsense   mirror    mirror    0    0    sky130_fd_pr__nfet_g5v0d10v5
+        w=20 l=2 ad=10 as=10 pd=41 ps=41 m=1000
Xsink    VOUT      mirror    0    0    sky130_fd_pr__nfet_g5v0d10v5
+        w=20 l=2 ad=10 as=10 pd=41 ps=41 m=1000

.csparam tlevel_s = {tlevel}

.control
set num_threads=1
shell 'date +%s.%N >run_start.txt'
set wr_singlescale
set wr_vecnames

let tstop = 4*tlevel_s
echo "tstop $&tstop" > track_op.txt

save v(vout) v(vref) v(vin) v(xdut.brdy) @iref[current]
tran 2u $&tstop uic
let reference_a = @iref[current]
wrdata track_tran.txt v(vout) v(vref) v(vin) v(xdut.brdy) reference_a

shell 'date +%s.%N >run_end.txt'
.endc

.end
