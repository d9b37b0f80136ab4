.subckt pfd_cmsense outp outn cms vss
xrcp outp cms vss rppd w=0.5u l=38u                  ; 19.4 k, about 1 % of the output load
xrcn outn cms vss rppd w=0.5u l=38u
.ends pfd_cmsense
