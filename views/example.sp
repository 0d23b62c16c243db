farvis model, codes 16 and 16, typical card
* ngspice looks for these paths under the working folder first, so run the deck from the project's root
.include build/views/farvis_tt.model

vsup vdd 0 1.2
* trim_ref4 and trim_tmp4 high, the rest low
nfarvis vdd 0 vref vtemp 0 0 0 0 vdd 0 0 0 0 vdd farvis_fit

.control
pre_osdi build/views/farvis.osdi
set num_threads=1
foreach celsius -40 0 27 85 125
  option temp=$celsius
  op
  echo "$celsius C"
  print v(vref) v(vtemp)
end
.endc
.end
