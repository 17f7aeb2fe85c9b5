block = "stage"

[[row]]
instances = ["Xa"]

[[row]]
instances = ["Xp"]

[[row]]
instances = ["Xq"]
orientation = "MX"
