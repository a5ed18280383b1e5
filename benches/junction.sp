drain capacitance of one fin, with and without the junction rule

* Hold each device off with its drain at mid-rail
vdd VDD 0 {vdd}
vdrain_n DN 0 dc {vdd/2} ac 1
vdrain_nj DNJ 0 dc {vdd/2} ac 1
vdrain_p DP 0 dc {vdd/2} ac 1
vdrain_pj DPJ 0 dc {vdd/2} ac 1

* Compare one bare fin with one fin that carries the rule (OSDI instances must start with n)
nbare_n DN 0 0 0 nmos_lvt l=20n nfin=1 m=1
nrule_n DNJ 0 0 0 nmos_lvt l=20n nfin=1 m=1 asej={1 * 27n * (54n-20n)} adej={1 * 27n * (54n-20n)} psej={1 * 2 * (54n-20n)} pdej={1 * 2 * (54n-20n)}
nbare_p DP VDD VDD VDD pmos_lvt l=20n nfin=1 m=1
nrule_p DPJ VDD VDD VDD pmos_lvt l=20n nfin=1 m=1 asej={1 * 27n * (54n-20n)} adej={1 * 27n * (54n-20n)} psej={1 * 2 * (54n-20n)} pdej={1 * 2 * (54n-20n)}

.control
set num_threads=1

* Read each drain's capacitance from its ac current at 1 GHz
ac lin 1 1g 1g
let nmos_bare = -1e18 * imag(i(vdrain_n)) / (2 * pi * 1e9)
let nmos_rule = -1e18 * imag(i(vdrain_nj)) / (2 * pi * 1e9)
let pmos_bare = -1e18 * imag(i(vdrain_p)) / (2 * pi * 1e9)
let pmos_rule = -1e18 * imag(i(vdrain_pj)) / (2 * pi * 1e9)
let nmos_junction = nmos_rule - nmos_bare
let pmos_junction = pmos_rule - pmos_bare
echo "drain_cap_nmos_bare_af = $&nmos_bare"
echo "drain_cap_nmos_rule_af = $&nmos_rule"
echo "drain_cap_pmos_bare_af = $&pmos_bare"
echo "drain_cap_pmos_rule_af = $&pmos_rule"
echo "junction_nmos_af = $&nmos_junction"
echo "junction_pmos_af = $&pmos_junction"
.endc
.end
