gate-voltage mismatch of a matched pair at equal current, one sample a run
* Used by the mirror sizing (blocks/primitives/sizing.py) for its A_VGS constants.
* Two diode-connected nfets and two diode-connected pfets, W = L = 2 um, 10 uA each;
* the difference of each pair's gate voltages is one mismatch sample. tt mismatch
* models, 27 C; the seed comes from run.sh.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=SEED
Vsupply vdd 0 1.8
Iref_na 0 vgs_na 10u
Iref_nb 0 vgs_nb 10u
XNA vgs_na vgs_na 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
XNB vgs_nb vgs_nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
Iref_pa vgs_pa 0 10u
Iref_pb vgs_pb 0 10u
XPA vgs_pa vgs_pa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
XPB vgs_pb vgs_pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
.control
set num_threads=1
op
let dvgs_n_mv = 1000 * (v(vgs_na) - v(vgs_nb))
let dvgs_p_mv = 1000 * (v(vgs_pa) - v(vgs_pb))
echo "dvgs_n_mv = $&dvgs_n_mv"
echo "dvgs_p_mv = $&dvgs_p_mv"
.endc
.end
