block = "stage"

[[row]]
instances = ["Xn"]

[[row]]
instances = ["Xp", "Xn"]
