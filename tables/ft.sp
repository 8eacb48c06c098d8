npn13G2 fT and fmax against collector current, Vce 1.2 V
* h21 and U at 20 GHz from two-port Y parameters, both ports on voltage sources

vc1 c1 0 dc 1.2 ac 0
vb1 b1 0 dc 0.8 ac 1
xq1 c1 b1 0 0 npn13G2 Nx=1

vc2 c2 0 dc 1.2 ac 0
vb2 b2 0 dc 0.8 ac 1
xq2 c2 b2 0 0 npn13G2 Nx=2

vc4 c4 0 dc 1.2 ac 0
vb4 b4 0 dc 0.8 ac 1
xq4 c4 b4 0 0 npn13G2 Nx=4

.option gmin=1e-15 reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

let f0 = 20e9
let steps = 57
let vstart = 0.70
let vstep = 0.005

setplot new
set keep = $curplot
let nx = vector(3*steps)
let vbe = vector(3*steps)
let ic = vector(3*steps)
let ft = vector(3*steps)
let fmax = vector(3*steps)

let i = 0
while i < steps
  let v = vstart + vstep*i
  alter vb1 dc = $&v
  alter vb2 dc = $&v
  alter vb4 dc = $&v

  op
  set opplot = $curplot

  * port 1 driven
  alter vb1 acmag = 1
  alter vb2 acmag = 1
  alter vb4 acmag = 1
  alter vc1 acmag = 0
  alter vc2 acmag = 0
  alter vc4 acmag = 0
  ac lin 1 20e9 20e9
  set acbase = $curplot

  * port 2 driven
  alter vb1 acmag = 0
  alter vb2 acmag = 0
  alter vb4 acmag = 0
  alter vc1 acmag = 1
  alter vc2 acmag = 1
  alter vc4 acmag = 1
  ac lin 1 20e9 20e9
  set accoll = $curplot

  setplot $keep
  let k = 0
  foreach n 1 2 4
    let j = k*steps + i
    let y11 = -{$acbase}.vb{$n}#branch
    let y21 = -{$acbase}.vc{$n}#branch
    let y12 = -{$accoll}.vb{$n}#branch
    let y22 = -{$accoll}.vc{$n}#branch
    let h21inv = y11/y21
    let u = mag(y21 - y12)^2 / (4*(real(y11)*real(y22) - real(y12)*real(y21)))
    let nx[j] = $n
    let vbe[j] = v
    let ic[j] = -{$opplot}.vc{$n}#branch
    let ft[j] = f0/imag(h21inv)
    let fmax[j] = f0*sqrt(u)
    let k = k + 1
  end
  destroy $opplot $acbase $accoll
  let i = i + 1
end

wrdata ft_raw.txt nx vbe ic ft fmax
.endc
.end
