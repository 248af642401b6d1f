# Noise: slow operating points of the held ring

Describes commit 943ee77; the DCO's banks were rebuilt at 5d44048 and ecbf9e7.

**Symptom.** Each `.noise` point of the ring, with the ring nodes held at voltages of its cycle, took about 2 s of CPU (about 700 Newton iterations and a dynamic gmin stepping), so the planned 72 points would have taken about a third of the budget's CPU.

**Cause.** The tap buffers' loads, the divider's first cell with its two retime flops and the output driver, sit at their own high-gain points when a held ring node is near mid-swing, and the latches have more than one solution. Three points took 5.9 s (2,176 iterations) with every load and 1.7 s (864) with the code drivers alone. A `.nodeset` of every inner net, `rshunt=1e12`, `noopiter` and `gminsteps=1` left between 1,762 and 2,176 iterations.

**Fix.** The `.noise` decks hold all three ring nodes and leave out the loads behind the tap buffers, which carry no noise current into a held node. The kick and supply runs keep every load. With 16 points a stage, the three `.noise` decks took 21 s of CPU in the budget run at tt.

**Run.** Scratch `.noise` decks of the DCO at coarse 22 and fine 71, tt, schematic, three bias points each, default solver.
