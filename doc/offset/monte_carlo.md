Written by scripts/offset_histogram.py from `signoff sim signoff/sa_cache_bank.toml offset --corner tt --samples 500` on the layout build/gds/sa_cache_bank.gds (sha256 231ab9977cfe).

| Figure | Value |
|---|---|
| Samples | 500 |
| Resolved within +-100 mV | 498 |
| Outside the window (search error) | 2 |
| Mean of the resolved samples | -0.79 mV |
| Sigma of the resolved samples | 34.47 mV |
| 95 % interval of that sigma | 32.45 to 36.76 mV |
| Sigma of a zero-mean normal with that share outside +-100 mV | 34.7 mV |
