* rpz_ratio_fake.sp    Known pole-zero string and R2 for the code sweep
* Rpz is r0 plus unit times the weights w0..w3 of the bits that are set, a
* bit being set above half the supply. R2 is ratio times Rpz, scaled by
* 1 + da at code ca and by 1 + db at code cb. Each bit that is not set adds
* its closed bypass switch to Rpz, rsw, and rsw plus rswk for bit kb.

.param r0=75k unit=4k w0=1 w1=2 w2=4 w3=8 ratio=1.5 ca=-1 da=0 cb=-1 db=0
.param rsw=0 rswk=0 kb=-1

* pins
Vpz0   pz0_s 0 0
Rpz0   pz0_s pz0 1k
Rld0   pz0 0 1meg
Vpz1   pz1_s 0 0
Rpz1   pz1_s pz1 1k
Rld1   pz1 0 1meg
Vpz2   pz2_s 0 0
Rpz2   pz2_s pz2 1k
Rld2   pz2 0 1meg
Vpz3   pz3_s 0 0
Rpz3   pz3_s pz3 1k
Rld3   pz3 0 1meg
Bbits  bits 0 v = {w0} * (v(pz0) > 0.9 ? 1 : 0) + {w1} * (v(pz1) > 0.9 ? 1 : 0)
+ + {w2} * (v(pz2) > 0.9 ? 1 : 0) + {w3} * (v(pz3) > 0.9 ? 1 : 0)
Bcode  code 0 v = (v(pz0) > 0.9 ? 1 : 0) + 2 * (v(pz1) > 0.9 ? 1 : 0)
+ + 4 * (v(pz2) > 0.9 ? 1 : 0) + 8 * (v(pz3) > 0.9 ? 1 : 0)

* Rpz
Vpre   pre 0 0.75
Vpzo   pzo 0 0.70
Bsw    sw 0 v = {rsw} * (4 - v(code0) - v(code1) - v(code2) - v(code3))
+ + {rswk} * ((1 - v(code0)) * (abs({kb} - 0) < 0.5 ? 1 : 0) + (1 - v(code1)) * (abs({kb} - 1) < 0.5 ? 1 : 0)
+ + (1 - v(code2)) * (abs({kb} - 2) < 0.5 ? 1 : 0) + (1 - v(code3)) * (abs({kb} - 3) < 0.5 ? 1 : 0))
Bc0    code0 0 v = v(pz0) > 0.9 ? 1 : 0
Bc1    code1 0 v = v(pz1) > 0.9 ? 1 : 0
Bc2    code2 0 v = v(pz2) > 0.9 ? 1 : 0
Bc3    code3 0 v = v(pz3) > 0.9 ? 1 : 0
Bstr   pre pzo i = (v(pre) - v(pzo)) / ({r0} + {unit} * v(bits) + v(sw))

* R2
Vout   out 0 0.75
Vsum   sum 0 0.70
Br2    out sum i = (v(out) - v(sum)) / ({ratio} * ({r0} + {unit} * v(bits))
+ * (1 + (abs(v(code) - {ca}) < 0.5 ? {da} : 0) + (abs(v(code) - {cb}) < 0.5 ? {db} : 0)))

.control
set supply = 1.8
source benches/include/rpz_sweep.ngs
echo code0 = $rz_code0
echo code15 = $rz_code15
echo step = $rz_step
echo ratio = $r2_ratio
echo deviation = $r2_ratio_dev
if $?rz_switch
  echo switch = $rz_switch
end
.endc
.end
