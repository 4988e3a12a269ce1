* Impedance at VIN and its resonant peak

* test current into VIN, on the chip side of the bond wire
IPIN 0 VIN dc 0 ac 1

.save v(VIN)
.control
ac dec 400 100meg 10g
let zmag = mag(v(VIN))

* find the resonant peak of the impedance
let peak = 0
let k = 1
let points = length(zmag)
while k < points
  if zmag[k] > zmag[peak]
    let peak = k
  end
  let k = k + 1
end
let pin_peak_hz = real(frequency[peak])
let pin_peak_ohm = zmag[peak]
let pin_peak_real_ohm = real(v(VIN))[peak]
print pin_peak_hz pin_peak_ohm pin_peak_real_ohm
wrdata pin.txt v(VIN)
.endc
