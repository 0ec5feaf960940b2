* Rf's instance name inside preamp_core, for the temperature coefficient
set rfname = xrf
