* Every tap bit on, codes +15 +15 -15 -15, 1 kOhm a line

vcodeon codeons 0 {vdd}
vcodeoff codeoffs 0 0
rc0s codeoffs c0s 1k
rc0m3 codeons c0m3 1k
rc0m2 codeons c0m2 1k
rc0m1 codeons c0m1 1k
rc0m0 codeons c0m0 1k
rc1s codeoffs c1s 1k
rc1m3 codeons c1m3 1k
rc1m2 codeons c1m2 1k
rc1m1 codeons c1m1 1k
rc1m0 codeons c1m0 1k
rc2s codeons c2s 1k
rc2m3 codeons c2m3 1k
rc2m2 codeons c2m2 1k
rc2m1 codeons c2m1 1k
rc2m0 codeons c2m0 1k
rc3s codeons c3s 1k
rc3m3 codeons c3m3 1k
rc3m2 codeons c3m2 1k
rc3m1 codeons c3m1 1k
rc3m0 codeons c3m0 1k
