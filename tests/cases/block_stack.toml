block = "stage"

[[row]]
instances = ["Xn", "Xs"]

[[row]]
instances = ["Xp"]
