block = "stage"

[[row]]
instances = ["Xn"]

[[row]]
instances = ["Xp"]

[[rail]]
instances = []
