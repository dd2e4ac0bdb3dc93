Written by scripts/offset_histogram.py from `signoff sim signoff/sa_cache_bank.toml offset --corner tt --samples 500` on the layout build/gds/sa_cache_bank.gds (sha256 7993865704ff).

| Figure | Value |
|---|---|
| Samples | 500 |
| Resolved within +-100 mV | 500 |
| Outside the window (search error) | 0 |
| Mean of the resolved samples | -0.19 mV |
| Sigma of the resolved samples | 35.65 mV |
| 95 % interval of that sigma | 33.57 to 38.01 mV |
