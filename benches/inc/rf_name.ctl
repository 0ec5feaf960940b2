* Rf's instance inside preamp_core as extracted from build/layout/preamp_core.gds
* (signoff extract signoff/preamp_core.toml lists it): the kit's fixed-width
* res_xhigh_po_0p35 wraps the res_xhigh_po as x0. A redrawn core can renumber
* it, and a name that is not in the netlist voids the run.
set rfname = x127.x0
