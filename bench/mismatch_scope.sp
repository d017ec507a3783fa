mismatch_scope: MC_MM_SWITCH set in an instance's scope
* ============================================================================
* mismatch_scope.sp : the kit's mismatch switch in one instance's scope
* ============================================================================
.param wrap = 1

* Four equal switch devices, two behind a wrapper that can take their draw out
.subckt scope_cell d g
xm d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends scope_cell
.subckt scope_wrapper d g MC_MM_SWITCH=1
xin d g scope_cell
.ends scope_wrapper

Vd  d 0 0.9
Vg  g 0 0.7
x1  d1 g scope_cell
x2  d2 g scope_wrapper MC_MM_SWITCH={1 - wrap}
x3  d3 g scope_wrapper MC_MM_SWITCH={1 - wrap}
x4  d4 g scope_cell
Vm1 d d1 0
Vm2 d d2 0
Vm3 d d3 0
Vm4 d d4 0

.control
op
echo "current_1 = $&i(vm1)"
echo "current_2 = $&i(vm2)"
echo "current_3 = $&i(vm3)"
echo "current_4 = $&i(vm4)"
.endc
.end
