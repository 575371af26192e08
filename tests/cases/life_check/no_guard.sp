* a bench without a life check
V1 a 0 0.68
R1 a 0 1k
.control
set num_threads=1
op
echo "vref_v = $&v(a)"
.endc
.end
