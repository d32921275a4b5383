cleqf model: leak I-V of one gate network after the release, gate against vc from -250 to 250 mV
.param vcm=0.35 vtune=1.2

* gate network of R1 as drawn, written in by the model testbench
* leak_network holds every device with a diffusion on the gate. leak_channels is
* the same with its junctions shrunk to nothing, so that the channels' current
* can be told from the junctions'.
GATE_NETWORK

* The currents are attoamps at -20 C. ngspice resolves a branch current only to
* about 1e-16 of the voltages at the nodes beside it times their conductance,
* so vc is the reference node here and every other net is moved down by Vc.
* That resolves about 0.2 aA, against 1 aA with vc at Vc, which is still too
* coarse for the junctions near 45 mV at -20 C. The model therefore fits each
* junction side from its forward points at 150 and 250 mV, as bank_junction
* does, takes the channels from their own points, and checks the sum against
* the points that are resolved.
* The default gmin (1 pS across every junction) and abstol would swamp the
* network's own current.
.option gmin=1e-30 abstol=1e-30 reltol=1e-6 vntol=1e-12 itl1=20000

* after the release: rst_b at vdd, rst at vss
vlvdd lvdd 0 {vdd - vtune}
vlvss lvss 0 {-vtune}
vnetwork lnetwork 0 0
vchannels lchannels 0 0
xnetwork lnetwork 0 lvdd lvss lvdd lvss leak_network
xchannels lchannels 0 lvdd lvss lvdd lvss leak_channels
.csparam supply={vdd}

.control
set num_threads=1

* op at each point, since a DC sweep does not converge on these currents
foreach vtune VC_LIST
  let shifted = supply - $vtune
  alter vlvdd dc = $&shifted
  let shifted = -$vtune
  alter vlvss dc = $&shifted
  set gate = -0.25
  repeat 51
    alter vnetwork dc = $gate
    alter vchannels dc = $gate
    op
    let network = -i(vnetwork)
    let channels = -i(vchannels)
    echo "leak $vtune $gate $&network $&channels"
    let next = $gate + 0.01
    set gate = "$&next"
    destroy
  end
end
.endc
.end
