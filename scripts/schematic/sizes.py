"""Sizes of the OTA and the bias generator: (w um, l um, ng), with their reasons."""

OTA = dict(
    title="Multi-path OTA",
    m11=(85, 0.5, 17), c_m11="168 uA tail, 17 times MP2 of the bias",
    **{"in": (40, 0.3, 8)}, c_in="42 uA at gm/Id 16.5, short L for a small input load",
    m3a=(10, 0.5, 2), c_m3a="33 uA, short L keeps the node A pole high",
    m3b=(3, 0.5, 1), m3=(20, 0.5, 4), m3c=(10, 0.5, 2),
    m3d=(56, 2, 8), c_m3d="59 uA, long L for output resistance",
    m5=(48, 0.8, 8), c_m5="83 uA at gm/Id 16 for headroom",
    m5a=(19.2, 0.8, 3), m5b=(4.8, 0.8, 1), m5c=(19.2, 0.8, 3),
    m9=(80, 0.4, 10), c_m9="83 uA at gm/Id 14.5, short L keeps the node C pole high",
    m9b=(32, 0.4, 4),
    m7=(80, 0.4, 10), c_m7="83 uA at gm/Id 15", m7b=(32, 0.4, 4),
)
BIAS = dict(
    title="Bias generator",
    mn1=(5, 1, 1), c_mn1="10 uA reference branch",
    mn2=(20, 1, 4), c_mn2="K = 4",
    r1=(1, 31), c_r1="10 uA reference",
    mp1=(5, 0.5, 1), c_mp1="matches MP2",
    mpc=(3, 1, 1), c_mpc="weak diode, leaves M9 about 170 mV",
    mnc=(1, 1.15, 1), c_mnc="weak diode, leaves M3 about 180 mV",
    mn5=(6, 0.8, 1), mn6=(9.8, 2, 2),
    mp6=(0.5, 10, 1), c_mp6="weak pull-up, 1.7 uA once running",
    mn7=(2, 0.5, 1), mn8=(1, 0.13, 1),
    mp10=(10, 0.13, 2), c_mp10="drives the divider and C1",
    rdiv=(0.5, 48), c_rdiv="25 kohm each, 12 uA at 1.2 V",
    c1=44.7, c_c1="3 pF, the capacitors match the divider so both taps step with it",
    c2=63.2,
)
