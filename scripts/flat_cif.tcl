gds read build/layout/core.gds
load core
flatten core_flat
load core_flat
cif write build/layout/core_flat
quit -noprompt
