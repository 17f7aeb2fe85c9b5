block = "stage"

[[row]]
instances = ["Xn"]
orientation = "MX"

[[row]]
instances = ["Xp"]
orientation = "MX"
