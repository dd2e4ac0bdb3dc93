"""Write the extracted netlist with every wiring capacitor replaced by the mean of itself and its mirror image."""
import sys

MIRROR = {"x": "y", "ox": "oy", "hbl": "hblb", "BL": "BLB", "Q": "QB"}
MIRROR.update({b: a for a, b in list(MIRROR.items())})

source, target = sys.argv[1:3]
lines = open(source).read().splitlines()
caps, kept = {}, []
for line in lines:
    if line.startswith("Cw"):
        _, a, b, value = line.split()[:4]
        key = frozenset((a, b))
        caps[key] = caps.get(key, 0.0) + float(value)
    else:
        kept.append(line)
mean = {}
for key, value in caps.items():
    mirror = frozenset(MIRROR.get(net, net) for net in key)
    mean[key] = (value + caps.get(mirror, 0.0)) / 2
end = next(i for i, line in enumerate(kept) if line.startswith(".ends"))
added = [f"Cs{i} {' '.join(sorted(key))} {value:.5e}" for i, (key, value) in enumerate(mean.items()) if len(key) == 2]
open(target, "w").write("\n".join(kept[:end] + added + kept[end:]) + "\n")
