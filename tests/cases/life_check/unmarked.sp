* a bench whose life check has no markers
V1 a 0 0.68
R1 a 0 1k
.control
set num_threads=1
op
let idd = -i(v1)
if (v(vref) < 0.55) | (idd < 1e-6)
  echo "unmarked: the core is dead, so no figure is printed"
else
  echo "vref_v = $&v(a)"
end
.endc
.end
