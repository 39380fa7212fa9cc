noise v(outp,outm) vinp lin 1 10k 10k
setplot noise1
let vn_nv = inoise_spectrum*1e9
print vn_nv
