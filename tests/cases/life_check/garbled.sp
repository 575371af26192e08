* a bench whose life check does not parse
.control
op
* life check
let idd = -i(vdd) - i(vib1) - i(vib2) - i(vib3) - i(vib4) - i(vib5)
if (v(vref) < ) | (idd < 1e-6) | (abs(v(xdut.VA) - v(xdut.VB)) > 5e-3)
  echo "garbled: the core is dead, so no figure is printed"
* end of life check
else
  echo "vref_v = $&v(vref)"
end
.endc
.end
