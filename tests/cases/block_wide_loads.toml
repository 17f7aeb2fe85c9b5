block = "stage"

[[row]]
instances = ["Xa", "Xb"]

[[row]]
instances = ["Xp"]

[[row]]
instances = ["Xq"]
