model test: a deck that names a subcircuit nobody defined

vsupply VDD 0 1.2
xmissing VDD 0 nosuchcell

.control
op
.endc
.end
