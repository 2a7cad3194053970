# Dynamic range short of the stretch goal at typical and fast_hot

The stretch row dynamic_range asks at least 60 dB. The model gives 59.99 dB at typical and 58.84 dB at fast_hot, and 60.84 dB at slow_cold. The whole-filter .noise run at typical gives 60.003 dB, within 0.02 dB of the model, so typical sits on the goal either way.

## Cause

The output noise is mostly white noise of the conveyors' Z+ outputs. The low-pass tap's 4/3 output drives iout directly at every frequency, and the 4/3 feedback outputs into iin pass the whole passband. The conveyors give 1.38 of the 1.42 nA at typical, and the 50 kohm resistors only 0.30 nA.

In the feedback conveyor's 4/3 output, integrated from 1 Hz to 100 kHz at typical with an ideal 5 uA bias, the mirror devices carry 78 % of the noise power (0.775 nA in all, as in the bench):

| Device | Share |
|---|---|
| xmnm (n-mirror input) | 32 % |
| xmn_zp2 (n-mirror output) | 24 % |
| xmpm (p-mirror input) | 13 % |
| xmp_zp2 (p-mirror output) | 10 % |
| translinear loop and followers | the rest |

Each mirror carries the class-AB quiescent current on both sides, and both sides' channel noise adds at the output. Flicker noise is a small part. Integrating from 10 Hz in place of 1 Hz raises the dynamic range by 0.18 dB at typical.

fast_hot is 1.15 dB worse than typical. We have not split that difference into temperature and bias current.

## Fix

No fix has been made, because the row is a stretch goal and gates nothing. The noise would fall with mirror devices of lower transconductance at the same current (longer channels, within the drain-voltage headroom of the cascoded outputs) or with less quiescent current in the mirrors. Each of these trades against the conveyor's bandwidth, its offset rows and the node-swing headroom, and none has been simulated.
