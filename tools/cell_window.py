#!/usr/bin/env python3
# Cell window sweep: DC levels of a half cell with QB forced, against the I2 threshold, over a grid of sizes
# Usage: tools/cell_window.py assist|noassist   (about 6 minutes on 2 cores; writes scratch decks under /tmp)
import subprocess, sys, re, concurrent.futures as cf
LIB="/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
def deck(corner,temp,vdd,vpc,vcs,p):
    return f"""cell explore
.lib {LIB} {corner}
.temp {temp}
.param vdd={vdd} vpc={vpc} vcs={vcs}
.subckt half q qb bl ag vdd vss
xpu1 q qb vdd vdd sky130_fd_pr__pfet_01v8_hvt w={p['wpu1']} l={p['lpu1']}
xpd1 q qb vss vss sky130_fd_pr__nfet_01v8 w={p['wpd1']} l={p['lpd1']}
xna bl ag q vss sky130_fd_pr__nfet_01v8_lvt w={p['wa']} l={p['la']}
.ends
.subckt inv2 q qb vs vdd vss
xpu2 qb q vs vdd sky130_fd_pr__{p['pu2']} w={p['wpu2']} l={p['lpu2']}
xpd2 qb q vss vss sky130_fd_pr__nfet_01v8 w={p['wpd2']} l={p['lpd2']}
.ends
vdd vdd 0 {{vdd}}
vpc vpc 0 {{vpc}}
vcs vcs 0 {{vcs}}
vbw bw 0 {{vdd}}
vz z 0 0
xr0 qr0 vdd vpc vdd vdd 0 half
xr1 qr1 z vpc vdd vdd 0 half
xw1 qw1 vcs bw vdd vdd 0 half
xw0 qw0 z z vdd vdd 0 half
xh qh vcs vpc z vdd 0 half
vin qin 0 0
vin2 qin2 0 0
xi qin qbo vdd vdd 0 inv2
xi2 qin2 qbo2 vcs vdd 0 inv2
.control
set num_threads=1
dc vin 0 1.5 0.002
meas dc vm when v(qbo)=v(qin)
echo RESULT vm $&vm
dc vin2 0 1.2 0.002
meas dc vma when v(qbo2)=v(qin2)
echo RESULT vma $&vma
op
echo RESULT r0 $&v(qr0)
echo RESULT r1 $&v(qr1)
echo RESULT w1 $&v(qw1)
echo RESULT w0 $&v(qw0)
echo RESULT h $&v(qh)
echo RESULT ir $&i(vpc)
.endc
.end
"""
def run(corner,temp,vdd,vpc,vcs,p,tag):
    fn=f"/tmp/cell_window/e_{tag}_{corner}_{temp}_{vpc}.sp"
    open(fn,'w').write(deck(corner,temp,vdd,vpc,vcs,p))
    out=subprocess.run(["ngspice","-b",fn],capture_output=True,text=True).stdout
    r={}
    for m in re.finditer(r"RESULT (\w+) (\S+)",out):
        try: r[m.group(1)]=float(m.group(2))
        except: pass
    return r
CASES=[("sf",-40,1.62,0.84),("fs",-40,1.62,0.76),("ss",-40,1.62,0.76),("ss",85,1.62,0.76),("ff",85,1.98,0.84),("tt",25,1.8,0.8),("fs",85,1.62,0.76),("sf",85,1.62,0.84)]
def evaluate(p,tag="x"):
    res={}
    with cf.ThreadPoolExecutor(4) as ex:
        fut={c:ex.submit(run,*c,(c[3] if p['vcs']=='vpc' else float(p['vcs'])*c[2]),p,tag) for c in CASES}
        for c,f in fut.items(): res[c]=f.result()
    for c in CASES:
        r=res[c]
        try:
            print(f"{c[0]}{c[1]:>4} vpc{c[3]}: vm={r['vm']:.3f} vma={r['vma']:.3f} | rd0={r['vm']-r['r0']:+.3f} rd1={r['r1']-r['vm']:+.3f} wr1={r['w1']-r['vma']:+.3f} wr0={r['vma']-r['w0']:+.3f} hold={r['vma']-r['h']:+.3f} | ir={-r['ir']*1e6:.1f}u")
        except KeyError as e: print(c, "FAIL", r)
if __name__ == "__main__":
    import itertools, os
    os.makedirs("/tmp/cell_window", exist_ok=True)
    mode = sys.argv[1] if len(sys.argv) > 1 else "noassist"
    base = dict(wa=0.42, la=0.5, wpd1=0.42, lpd1=1.0, wpu1=0.42, lpu1=0.7, pu2="pfet_01v8_hvt",
                wpu2=0.42, lpu2=0.15, wpd2=0.42, lpd2=0.5, vcs="vpc" if mode == "assist" else "1.0")
    if mode == "assist":
        grid = dict(lpd1=[0.5, 1.0], lpu1=[0.7, 1.5], la=[0.5, 1.0], lpd2=[0.25, 0.5])
    else:
        grid = dict(lpd1=[0.15, 0.5, 1.0, 2.0], wa=[0.42, 0.84], la=[0.15, 0.25], lpd2=[0.15, 0.5, 1.0], lpu1=[0.35])
    keys = list(grid)
    points = [dict(base, **dict(zip(keys, values))) for values in itertools.product(*grid.values())]
    rows = []
    with cf.ThreadPoolExecutor(2) as pool:
        jobs = {(i, c): pool.submit(run, *c, c[3] if p["vcs"] == "vpc" else float(p["vcs"]) * c[2], p, f"{mode}{i}")
                for i, p in enumerate(points) for c in CASES}
        for i, p in enumerate(points):
            worst = {}
            for c in CASES:
                r = jobs[(i, c)].result()
                margins = dict(rd0=r["vm"] - r["r0"], rd1=r["r1"] - r["vm"], wr1=r["w1"] - r["vma"],
                               wr0=r["vma"] - r["w0"], hold=r["vma"] - r["h"])
                for k, v in margins.items():
                    worst[k] = min(worst.get(k, 9), v)
            rows.append((min(worst.values()), {k: p[k] for k in keys}, {k: round(v, 3) for k, v in worst.items()}))
    for row in sorted(rows, key=lambda x: -x[0]):
        print(row)
