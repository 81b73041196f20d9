"""Sizes of the OTA and the bias generator: (w um, l um, ng), with their reasons."""

OTA = dict(
    title="Multi-path OTA",
    m11=(180, 0.5, 36), c_m11="360 uA tail, 36 times MP2 of the bias, sized for slew into the transfer load",
    **{"in": (160, 0.45, 32)}, c_in="120 uA at gm/Id 16 (tt), L 0.45u for less flicker and gate noise",
    in_a=(80, 0.45, 16), c_in_a="k = 2, the M1a path carries the noisy current gain",
    m3a=(17.5, 1.0, 4), c_m3a="45 uA (tt), L 1u for output resistance of the M3 copy and the sinks",
    m3b=(5.25, 1.0, 1), m3=(35, 1.0, 8), m3c=(17.5, 1.0, 4),
    m3d=(112, 2, 16), c_m3d="120 uA (tt), long L for output resistance",
    m5=(66, 1.6, 10), c_m5="91 uA at gm/Id 14 (tt), wide for headroom",
    m5a=(33, 1.6, 5), m5b=(6, 1.6, 1), m5c=(33, 1.6, 5),
    m9=(105.6, 0.4, 12), c_m9="91 uA at gm/Id 16 (tt), short L keeps the node C pole high",
    m9b=(52.8, 0.4, 6),
    m7=(105.6, 0.4, 12), c_m7="91 uA at gm/Id 16 (tt)", m7b=(52.8, 0.4, 6),
)
BIAS = dict(
    title="Bias generator",
    mn1=(5, 1, 1), c_mn1="10 uA reference branch",
    mn2=(20, 1, 4), c_mn2="K = 4",
    r1=(1, 31), c_r1="10 uA reference",
    mp1=(5, 0.5, 1), c_mp1="matches MP2",
    mpc=(3, 1, 1), c_mpc="weak diode, leaves M9 about 170 mV",
    mnc=(1, 1.15, 1), c_mnc="weak diode, leaves M3 about 180 mV",
    mn5=(6, 1.6, 1), mn6=(9.8, 2, 2),
    mp6=(0.5, 10, 1), c_mp6="weak pull-up, 1.7 uA once running",
    mn7=(2, 0.5, 1), mn8=(1, 0.13, 1),
    mp10=(10, 0.13, 2), c_mp10="drives the divider and C1",
    rdiv=(0.5, 48), c_rdiv="25 kohm each, 12 uA at 1.2 V",
    c1=44.7, c_c1="3 pF, the capacitors match the divider so both taps step with it",
    c2=63.2,
)
