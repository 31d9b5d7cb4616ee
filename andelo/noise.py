"""noise: input-referred noise over 70 to 200 Hz and AOUT noise over the whole band, high range.

The operating point comes from a settled power-up transient (see spice.settled_nodesets). The same
run gives the channel's small-signal gain at 120 Hz, which must be the channel's before any
figure is printed.
"""

import sys
from pathlib import Path

from .measure import band_rms
from .spice import (BENCHES, CHAIN_UNSHUNTED, SMALL_SIGNAL, SimulationError, check_chain_gain, corner_deck, printed, run,
                    settled_nodesets, setting)
from .waveform import WaveformError, read_wrdata


def main():
    folder = Path(setting("DIR"))
    try:
        nodesets = settled_nodesets(folder, 1)
        log = run("noise", corner_deck(f"""* noise: .noise and .ac of the channel, high range
.param range_level=1
.include {BENCHES / 'threshold.spice'}
Vsig ESIG VREF dc 0 ac 1
{nodesets}
{SMALL_SIGNAL}
.control
ac dec 40 1 10k
let response = mag(v(aout) - v(vref))
meas ac chain_gain find response at=120
noise v(aout,vref) Vsig dec 50 0.1 10k
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc""", chain=CHAIN_UNSHUNTED), folder)
        frequency, (output, inputs) = read_wrdata(folder / "noise.txt", 2)
        gain = check_chain_gain(printed(log, "chain_gain"), log)
    except (SimulationError, WaveformError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"vn_uvrms = {band_rms(frequency, inputs, 70, 200) * 1e6:.6g}")
    print(f"aout_mvrms = {band_rms(frequency, output, 0.1, 10e3) * 1e3:.6g}")
    print(f"chain_gain = {gain:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
