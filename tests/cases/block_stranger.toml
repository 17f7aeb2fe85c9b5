block = "stage"

[[row]]
instances = ["Xn"]

[[row]]
instances = ["Xp", "Xq"]
