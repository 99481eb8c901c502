* ngspice start-up for the project's own runs outside signoff (signoff writes its own, with these lines).
set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
