block = "stage"

[[row]]
instances = ["Xn", "Xr"]

[[row]]
instances = ["Xp"]
