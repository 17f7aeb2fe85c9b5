block = "stage"

[[row]]
instances = ["Xn1", "Xn2"]

[[row]]
instances = ["Xp"]

[[rail]]
instances = ["Xn1", "Xn2"]
