* GMIN STEPS OF THE STATE PATHS
* Leaves st_gs, the gminsteps option of the state includes' operating points:
* 1 (gmin stepping before source stepping) when the bench has set st_gmin,
* else 0 (source stepping alone). Why a bench sets it: inc/state_tran.ctl.
set st_gs = 0
if $?st_gmin
  set st_gs = 1
end
