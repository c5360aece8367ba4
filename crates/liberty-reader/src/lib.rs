// Liberty parsing for Kiln

pub type Library = liberty_db::Library<liberty_db::DefaultCtx>;

/// Parses one whole Liberty text.
///
/// liberty-db's parser is generic over its context, so every crate that calls it compiles all of
/// it again in release. We call it from here alone, which compiles it once for the binary, its unit
/// tests and every fault copy of the project.
pub fn parse(text: &str) -> Result<Library, String> {
    Library::parse_lib(text, None).map_err(|error| format!("{error:?}"))
}
