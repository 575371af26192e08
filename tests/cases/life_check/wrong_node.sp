* a bench whose life check reads a node that is not there
.control
op
* life check
let idd = -i(vdd) - i(vib1) - i(vib2) - i(vib3) - i(vib4) - i(vib5)
if (v(vref) < 0.55) | (idd < 1e-6) | (abs(v(xdut.VA) - v(xdut.VC)) > 5e-3)
  echo "wrong_node: the core is dead, so no figure is printed"
* end of life check
else
  echo "vref_v = $&v(vref)"
end
.endc
.end
