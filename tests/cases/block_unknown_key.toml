block = "stage"
spacing = 2

[[row]]
instances = ["Xn"]

[[row]]
instances = ["Xp"]
