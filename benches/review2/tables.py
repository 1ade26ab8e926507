from xx2_chain import levels

for label in ("base", "w050", "w100", "w220"):
    data = {c: levels(c, label) for c in ("typ", "slow")}
    print(f"== {label}")
    for tag in data["typ"]:
        if not tag.startswith("b_"):
            continue
        cells = []
        for transition in (("00", "01"), ("11", "10"), ("00", "10"), ("11", "01")):
            for corner in ("typ", "slow"):
                row = next(r for r in data[corner][tag] if (r["from"], r["to"]) == transition)
                cells.append(f"{row['b_s']:.0f}/{row['x_s']:.0f}/{row['xn_s']:.0f}")
        print(f"| {tag[2:]} | " + " | ".join(cells) + " |")
