block = "stage"

[[row]]
instances = ["Xn"]
orientation = "R90"

[[row]]
instances = ["Xp"]
