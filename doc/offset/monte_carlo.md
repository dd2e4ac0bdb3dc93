Written by scripts/offset_histogram.py from `signoff sim signoff/sa_cache_bank.toml offset --corner tt --samples 500`.

| Figure | Value |
|---|---|
| Samples | 500 |
| Resolved within +-100 mV | 435 |
| Outside the window (search error) | 65 |
| Mean of the resolved samples | 4.93 mV |
| Sigma of the resolved samples | 51.92 mV |
| 95 % interval of that sigma | 48.68 to 55.62 mV |
| Sigma of a zero-mean normal with that share outside +-100 mV | 66.0 mV |
