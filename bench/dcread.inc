* ----------------------------------------------------------------------------
* dcread.inc  reads the eight results into codes.txt
* ----------------------------------------------------------------------------

.control
tran 1n $&tstop_c

let inputs = vector(8)
let inputs[0] = v1_c
let inputs[1] = v2_c
let inputs[2] = v3_c
let inputs[3] = v4_c
let inputs[4] = v5_c
let inputs[5] = v6_c
let inputs[6] = v7_c
let inputs[7] = v8_c

echo "# input_v code" > codes.txt
let k = 0
foreach edge 1 2 3 4 5 6 7 8
  let tready = -1
  meas tran tready when v(drdy)=0.6 rise=$edge
  if tready < 0
    echo "dcset: DRDY edge $edge missing"
    echo "missing $edge" >> codes.txt
  else
    let code = 0
    let weight = 1
    let tread = tready + 10n
    foreach bit 0 1 2 3 4 5 6 7 8 9
      meas tran level find v(d$bit) at=$&tread
      if level > 0.6
        let code = code + weight
      end
      let weight = 2*weight
    end
    let vin = inputs[k]
    echo "$&vin $&code" >> codes.txt
  end
  let k = k + 1
end
.endc
